"""Integrator settling and memory across the clamp"""

import math
from pathlib import Path

import numpy as np

# Figures are judged against a step of 1 V, within 0.1% of it, 1 us after the switching edge
STEP_V = 1.0
STEP_TOLERANCE = 0.01
BAND = 1e-3
READ_AFTER_S = 1e-6

# The window must run well past the read instant, or the figure could never exceed it
MIN_WINDOW_S = 2e-6

# Read every level this long before the bus edge that ends its phase, ahead of the chip's own
# switch edges, which follow the bus through a level shifter and a driver
MARGIN_S = 2e-9

# A memory below this ratio prints as -200 dB
MEMORY_FLOOR = 1e-10

# Bus and node columns that the settling bench writes, by role
SETTLE_CHIPS = {"rise": 1.0, "fall": -1.0}
MEMORY_CHIPS = ("up", "down")
COLUMNS = (["v(p1_a_s)", "v(p2_a_s)", "v(slot_a_s)", "v(clamp1_n_s)", "v(clamp2_n_s)"]
           + ["v(xrise.v1)", "v(out_rise)", "v(xfall.v1)", "v(out_fall)"]
           + ["v(p1_a_m)", "v(p2_a_m)", "v(p1_b_m)", "v(p2_b_m)"]
           + ["v(xup.v1)", "v(out_up)", "v(xdown.v1)", "v(out_down)"])


class SettlingError(RuntimeError):
    pass


def read_waves(path, names=COLUMNS):
    """Read an ngspice wrdata file written with wr_vecnames: a time and a value column a vector."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise SettlingError(f"empty waveform file {path}")

    # Check the header against the vectors the bench writes
    header = lines[0].split()
    expected = [token for name in names for token in ("time", name)]
    if header != expected:
        raise SettlingError(f"waveform file {path} has columns {' '.join(header[:6])} ..., "
                            f"expected {' '.join(expected[:6])} ...")

    try:
        data = np.array([[float(token) for token in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SettlingError(f"garbled waveform file {path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(expected):
        raise SettlingError(f"waveform file {path} has shape {data.shape}, expected rows of {len(expected)} columns")
    if not np.all(np.isfinite(data)):
        raise SettlingError(f"waveform file {path} holds a value that is not finite")

    time = data[:, 0]
    for i in range(1, len(names)):
        if not np.array_equal(data[:, 2 * i], time):
            raise SettlingError(f"waveform file {path}: the time column of {names[i]} differs from the first")
    if np.any(np.diff(time) <= 0):
        raise SettlingError(f"waveform file {path}: time does not increase")
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def check_operating_point(path):
    """Fail a run whose operating point fell back to a transient start.

    ngspice then ramps the sources instead of solving, so preloads and board references start
    away from their set values; at the fast corner that once turned a 1 V step into 0.89 V.
    """
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"no simulator log {path}")
    text = path.read_text(errors="replace")
    if "Initial Transient Solution" not in text:
        raise SettlingError(f"simulator log {path} shows no operating point")
    if "Transient op started" in text:
        raise SettlingError(f"the operating point failed and ngspice started from a transient op; see {path}")


def crossing(time, wave, level, rising, after=0.0):
    """Time of the first crossing of a level in the given direction after an instant."""
    above = wave > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    hits = hits[time[hits + 1] > after]
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise SettlingError(f"no {direction} crossing of {level:.3f} V after {after * 1e6:.3f} us")
    i = hits[0]
    return float(time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]))


def value_at(time, wave, instant):
    if not time[0] <= instant <= time[-1]:
        raise SettlingError(f"waveform ends at {time[-1] * 1e6:.3f} us, before {instant * 1e6:.3f} us: truncated")
    return float(np.interp(instant, time, wave))


def settle(time, wave, edge, end, nominal, rest=None):
    """Settling of one step from a switching edge to the end of its phase.

    The final value is the wave at the end, and the step is measured from the rest level, read at
    the given instant or else just before the edge. The settling time is the last instant at
    which the error leaves the band of 0.1% of the nominal step, from the edge.
    """
    if end - edge < MIN_WINDOW_S:
        raise SettlingError(f"window of {(end - edge) * 1e6:.3f} us is shorter than {MIN_WINDOW_S * 1e6:.1f} us")
    before = value_at(time, wave, edge - MARGIN_S if rest is None else rest)
    final = value_at(time, wave, end)
    step = final - before
    if abs(step - nominal) > STEP_TOLERANCE * abs(nominal):
        raise SettlingError(f"step of {step:+.4f} V is outside {nominal:+.2f} V +/- {STEP_TOLERANCE * 100:.0f}%")

    # Find the last sample outside the band and interpolate its exit
    band = BAND * abs(nominal)
    inside = (time > edge) & (time < end)
    t = np.concatenate(([edge], time[inside], [end]))
    error = np.abs(np.concatenate(([before], wave[inside], [final])) - final)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        exit_time = edge
    else:
        i = outside[-1]
        exit_time = t[i] + (error[i] - band) * (t[i + 1] - t[i]) / (error[i] - error[i + 1])

    return {
        "step_v": step,
        "final_v": final,
        "settle_us": float(exit_time - edge) * 1e6,
        "error_1us_mv": (value_at(time, wave, edge + READ_AFTER_S) - final) * 1e3,
    }


def memory_db(next_first, next_second, previous_first, previous_second):
    """Memory of one channel in the next, from two chips whose previous channel has opposite values."""
    swing = previous_first - previous_second
    if abs(swing) < 0.5:
        raise SettlingError(f"the previous channel differs by only {swing:.3f} V between the chips")
    ratio = abs(next_first - next_second) / abs(swing)
    return 20 * math.log10(max(ratio, MEMORY_FLOOR))


def measure(path):
    """All figures of the settling bench from its waveform file."""
    time, waves = read_waves(path)
    logic_level = 0.5 * max(float(np.max(waves["v(p1_a_s)"])), float(np.max(waves["v(p1_a_m)"])))
    if logic_level < 0.3:
        raise SettlingError("the control bus never rises")

    def edge(name, rising, after=0.0):
        return crossing(time, waves[name], logic_level, rising, after)

    # Settle from each phase edge to the edge that ends its window
    # Each step starts from its integrator's clamp level, read before the clamp opens, because
    # the amplifier has no feedback between the clamp's release and its channel's edge
    p1_rest = edge("v(clamp1_n_s)", True) - MARGIN_S
    p1_start = edge("v(p1_a_s)", True)
    p1_end = edge("v(clamp2_n_s)", True, p1_start) - MARGIN_S
    p2_start = edge("v(p2_a_s)", True, p1_start)
    p2_end = edge("v(slot_a_s)", False, p2_start) - MARGIN_S
    results = {}
    for chip, sign in SETTLE_CHIPS.items():
        for integrator, node, rest, start, end in (("int1", f"v(x{chip}.v1)", p1_rest, p1_start, p1_end),
                                                   ("int2", f"v(out_{chip})", p1_end, p2_start, p2_end)):
            try:
                results[(integrator, chip)] = settle(time, waves[node], start, end, sign * STEP_V, rest)
            except SettlingError as error:
                raise SettlingError(f"{integrator} of the {chip} chip: {error}") from None

    # Read channel A and then channel B at the end of each phase
    levels = {}
    for phase, node in (("p1", "v(x{}.v1)"), ("p2", "v(out_{})")):
        for channel in "ab":
            instant = edge(f"v({phase}_{channel}_m)", False) - MARGIN_S
            for chip in MEMORY_CHIPS:
                levels[(phase, channel, chip)] = value_at(time, waves[node.format(chip)], instant)
    memory = {}
    for integrator, phase in (("int1", "p1"), ("int2", "p2")):
        memory[integrator] = memory_db(levels[(phase, "b", "up")], levels[(phase, "b", "down")],
                                       levels[(phase, "a", "up")], levels[(phase, "a", "down")])

    return results, levels, memory
