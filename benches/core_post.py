# Integrator core settling figure

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import wholechip  # noqa: E402

BAND = 1e-3
HOLD = 3e-6
STEP = 1.0
STEP_TOLERANCE = 0.01


class SettleError(Exception):
    pass


def interpolate(time, wave, at):
    return float(np.interp(at, time, wave))


def edge_time(time, edge):
    """First rise of the switch control through half its swing."""
    low, high = edge[0], edge[-1]
    swing = edge.max() - edge.min()
    if swing <= 0 or high - low < 0.5 * swing:
        raise SettleError("the switching edge does not rise")
    half = (low + high) / 2
    above = np.nonzero(edge >= half)[0]
    i = above[0]
    if i == 0:
        raise SettleError("the switching edge is high at the start")
    return float(time[i - 1] + (half - edge[i - 1]) * (time[i] - time[i - 1]) / (edge[i] - edge[i - 1]))


def settle(time, out, edge, hold=HOLD, band=BAND, step=STEP, tolerance=STEP_TOLERANCE):
    """Settling of a step after its switching edge: time to stay within the band, error at 1 us, step size."""
    time, out, edge = (np.asarray(a, dtype=float) for a in (time, out, edge))
    if not (len(time) == len(out) == len(edge)) or len(time) < 10:
        raise SettleError("the record is too short or its columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(out)) and np.all(np.isfinite(edge))):
        raise SettleError("the record holds values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time does not increase")

    # Find the edge and require the whole hold after it
    start = edge_time(time, edge)
    if time[-1] < start + hold * 0.999:
        raise SettleError(f"the record ends {(time[-1] - start) * 1e6:.3f} us after the edge, short of the "
                          f"{hold * 1e6:.1f} us hold")
    end = start + hold
    final = interpolate(time, out, end)
    before = interpolate(time, out, start)
    size = final - before
    if abs(size - step) > tolerance * abs(step):
        raise SettleError(f"the step is {size:.4f} V, outside {step} V +/- {tolerance * 100:.0f}%")

    # Take the last exit from the band, from either side
    window = (time >= start) & (time <= end)
    t, error = time[window], np.abs(out[window] - final)
    outside = np.nonzero(error > band)[0]
    if len(outside) == 0:
        settled = start
    else:
        i = outside[-1]
        if i + 1 >= len(t):
            settled = end
        else:
            settled = t[i] + (error[i] - band) * (t[i + 1] - t[i]) / (error[i] - error[i + 1])
    error_1us = abs(interpolate(time, out, start + 1e-6) - final)
    return {"settle_us": (settled - start) * 1e6, "err_1us_mv": error_1us * 1e3, "step_v": size,
            "edge_us": start * 1e6}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"core: reading {folder / 'core_waves.txt'}")
    try:
        time, waves = wholechip.read_wrdata(folder / "core_waves.txt", ["out", "edge"])
        figures = settle(time, waves["out"], waves["edge"])
    except (SettleError, wholechip.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"core: edge at {figures['edge_us']:.4f} us")
    for name in ("settle_us", "err_1us_mv", "step_v"):
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
