"""Residual charge of each integrator from one short block run a mode"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import demux
import wholechip as wc

CLOCK_S = 62.5e-9

# Start in slot A's P1 of the first frame, with both integrators released. Frame 2 then holds a
# whole P1 and P2 of every channel, each after one of its own whole phases, so that its
# capacitor holds the charge that its switches leave every frame.
START_TICK = 13
RELEASE_CYCLES = 3
STOP_US = {"normal": 15.55, "cal": 14.65}

# Read a capacitor while its switches are all open: 40 ns ahead of the early tap's close,
# and 150 ns after it opens, when the late tap has opened too
BEFORE_S = 40e-9
AFTER_S = 150e-9
V1_LEAD_S = 2.5 * CLOCK_S
VO_LEAD_S = 3e-9


class ResidualError(wc.BenchError):
    pass


def signals(dut):
    plates = [f"{side}{c}" for c in wc.CHANNELS for side in "xy"]
    names = [f"int1_{p}" for p in plates]
    vectors = [f"v(xdut.xint1.{p})" for p in plates]
    if dut == "blume":
        names += [f"int2_{p}" for p in plates]
        vectors += [f"v(xdut.xint2.{p})" for p in plates]
    names += ["v1", "out", "vag"] + [f"p1e_{c}" for c in wc.CHANNELS] + [f"p2e_{c}" for c in wc.CHANNELS]
    vectors += ["v(xdut.v1)", "v(out)", "v(vag)"] + [f"v(xdut.p1e_{c})" for c in wc.CHANNELS] + \
        [f"v(xdut.p2e_{c})" for c in wc.CHANNELS]
    return names, vectors


def write_deck(env, folder, mode):
    """A block run of one mode: the whole circuit in normal operation, the INT1 half in calibration."""
    dut = "blume" if mode == "normal" else "blume_int1"
    _, vectors = signals(dut)
    plusargs = ["+trim_load=1", "+trim=" + wc.trim_word([0, 0, 0, 0]), f"+release_cycles={RELEASE_CYCLES}",
                f"+start_state={1 if mode == 'normal' else 2}", f"+start_tick={START_TICK}"]
    # Start every capacitor plate that floats at the operating point at VAG, where it floats in
    # operation. The shunt would pull it to ground, and its parasitic would then put up to 25 mV
    # onto its channel in the first frame, and VO would hold that through the run.
    floating = [f"xint1.{plate}{c}" for c in wc.CHANNELS for plate in "xy"]
    floating += [f"xhold.c3{plate}{c}" for c in wc.CHANNELS for plate in "tmb"]
    if dut == "blume":
        floating += [f"xint2.{plate}{c}" for c in wc.CHANNELS for plate in "xy"]
        floating += [f"xbr.c2{plate}{c}" for c in wc.CHANNELS for plate in "tb"] + ["xbr.c1a", "xbr.c4a"]
    start = [".ic " + " ".join(f"v(xdut.{node})={wc.VAG}" for node in floating)]
    path = Path(folder) / f"residual_{mode}.sp"
    path.write_text(wc.deck(f"Blume residual charge, {mode} mode", env, {}, plusargs, vectors, vectors,
                            STOP_US[mode], f"residual_{mode}.txt", dut=dut, extra=start))
    return path


def rising_edges(time, wave, threshold):
    return demux.falling_edges(time, -np.asarray(wave), -threshold)


def pulse(time, wave, threshold, last_end):
    """Start and end of the last whole pulse of a control that ends before last_end."""
    rises = rising_edges(time, wave, threshold)
    falls = demux.falling_edges(time, wave, threshold)
    for fall in falls[::-1]:
        earlier = rises[rises < fall]
        if fall <= last_end and earlier.size:
            return float(earlier[-1]), float(fall)
    raise ResidualError("no whole pulse of a switch control in the block run")


def across(time, waves, integrator, channel, start, end):
    """Change of a capacitor's voltage, y less x, from before a pulse to after it."""
    difference = waves[f"{integrator}_y{channel}"] - waves[f"{integrator}_x{channel}"]
    before, after = np.interp([start - BEFORE_S, end + AFTER_S], time, difference)
    return float(after - before)


def read_run(path, mode, vdd):
    dut = "blume" if mode == "normal" else "blume_int1"
    names, _ = signals(dut)
    time, waves = wc.read_wrdata(path, names)
    if time[-1] < (STOP_US[mode] - 0.1) * 1e-6:
        raise ResidualError(f"{path} ends at {time[-1] * 1e6:.2f} us (truncated record)")
    threshold = vdd / 2
    last = time[-1] - AFTER_S
    vag = waves["vag"]
    result = {}
    for c in wc.CHANNELS:
        p1_start, p1_end = pulse(time, waves[f"p1e_{c}"], threshold, last)
        if p1_start < 7.4e-6:
            raise ResidualError(f"channel {c}: the last P1 starts at {p1_start * 1e6:.2f} us, not in the second frame")
        entry = {"int1": across(time, waves, "int1", c, p1_start, p1_end)}
        if mode == "normal":
            # Take VO that the flip hold sampled at the end of the P2 ahead of the read P1
            p2_ends = demux.falling_edges(time, waves[f"p2e_{c}"], threshold)
            held = p2_ends[p2_ends < p1_start]
            if not held.size:
                raise ResidualError(f"channel {c}: no P2 ahead of the read P1")
            entry["vo_held"] = float(np.interp(held[-1] - VO_LEAD_S, time, waves["out"] - vag))

            # Read INT2 across its last whole P2, with V1 that C2 sampled ahead of it
            p2_start, p2_end = pulse(time, waves[f"p2e_{c}"], threshold, last)
            if p2_start < 7.4e-6:
                raise ResidualError(f"channel {c}: the last P2 starts at {p2_start * 1e6:.2f} us, not in the second frame")
            p1_ends = demux.falling_edges(time, waves[f"p1e_{c}"], threshold)
            sampled = p1_ends[p1_ends < p2_start]
            if not sampled.size:
                raise ResidualError(f"channel {c}: no P1 ahead of the read P2")
            entry["int2"] = across(time, waves, "int2", c, p2_start, p2_end)
            entry["v1_sampled"] = float(np.interp(sampled[-1] - V1_LEAD_S, time, waves["v1"] - vag))
            entry["vo_after"] = float(np.interp(p2_end - VO_LEAD_S, time, waves["out"] - vag))
        result[c] = entry
    return result


def simulate(env, folder, modes=("normal", "cal")):
    """Run the modes in parallel and return each channel's capacitor changes and samples."""
    paths = {mode: write_deck(env, folder, mode) for mode in modes}
    attempts = wc.run_ngspice_parallel(list(paths.values()))
    vdd = float(env["SIGNOFF_VDD"])
    result = {mode: read_run(Path(folder) / f"residual_{mode}.txt", mode, vdd) for mode in paths}
    result["attempts"] = attempts
    return result
