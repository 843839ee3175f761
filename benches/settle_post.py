#!/usr/bin/env python3
"""Settling and memory figures of the settling bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import settling


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise settling.SettlingError("SIGNOFF_DIR is not set")
    print("checking the operating point", flush=True)
    settling.check_operating_point(Path(folder) / "run.log")
    path = Path(folder) / "settle_waves.txt"
    print(f"reading {path}", flush=True)
    results, levels, memory = settling.measure(path)

    # Report every step, then the worst of the two directions
    for (integrator, chip), figures in results.items():
        print(f"{integrator} {chip}: step {figures['step_v']:+.4f} V, settled in {figures['settle_us']:.3f} us, "
              f"error {figures['error_1us_mv']:+.3f} mV at 1 us", flush=True)
    for (phase, channel, chip), value in levels.items():
        print(f"memory pair, {chip} chip: channel {channel.upper()} ends {phase.upper()} at {value:.6f} V", flush=True)

    for integrator in ("int1", "int2"):
        chips = [figures for (name, _), figures in results.items() if name == integrator]
        print(f"{integrator}_us = {max(f['settle_us'] for f in chips):.4f}")
        print(f"{integrator}_error_1us_mv = {max(abs(f['error_1us_mv']) for f in chips):.4f}")
    for integrator, value in memory.items():
        print(f"mem_{integrator}_db = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except settling.SettlingError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
