#!/usr/bin/env python3
"""Supply current of the whole circuit in normal operation"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import wholechip as wc

RELEASE_CYCLES = 3
# Host codes of +5, -3, +9 and -12 steps, loaded through the logic's trim port
TRIM_STEPS = (5, -3, 9, -12)


def deck(env):
    codes = [wc.signed_code(steps) for steps in TRIM_STEPS]
    plusargs = ["+cal_skip=1", "+trim_load=1", "+trim=" + wc.trim_word(codes), f"+release_cycles={RELEASE_CYCLES}"]
    stop_us = RELEASE_CYCLES * 0.0625 + 3 * 8 + 0.3
    saves = ["i(vdd)", "v(cal_done)"]
    return wc.deck("Blume supply current", env, {}, plusargs, saves, saves, stop_us, "idd_waves.txt")

def main():
    env = wc.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vddd = float(env["SIGNOFF_VDDD"])
    path = folder / "idd.sp"
    path.write_text(deck(env))
    attempts = wc.run_ngspice(path)
    time, waves = wc.read_wrdata(folder / "idd_waves.txt", ["idd", "done"])

    # Average over the first whole frame after the calibration-done flag
    done = np.nonzero(waves["done"] > vddd / 2)[0]
    if done.size == 0:
        raise wc.BenchError("the calibration-done flag never rose")
    start = time[done[0]]
    stop = start + 8e-6
    if stop > time[-1]:
        raise wc.BenchError("record ends before a whole frame of normal operation")
    grid = np.linspace(start, stop, 80001)
    current = -np.interp(grid, time, waves["idd"])
    print(f"normal operation from {start * 1e6:.2f} us", flush=True)
    print(f"idd_ma = {1e3 * np.mean(current):.4f}")
    print(f"attempts = {attempts}")


if __name__ == "__main__":
    try:
        main()
    except wc.BenchError as error:
        wc.fail(error)
