#!/usr/bin/env python3
"""One calibration pass on transistors, read in both polarities"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import demux
import hz_fit
import wholechip as wc

RELEASE_CYCLES = 3
FRAME_CYCLES = 128
SYNC_FRAMES = 2
PASS_FRAMES = 9
RAMP_FRAMES = 2
TARGET_STEPS = 0.75


class PassError(RuntimeError):
    pass


def residual_steps(v1_samples, channel):
    """Residual in output steps from V1 at the end of P1 over the auto-zero and ramp frames."""
    values = list(v1_samples)
    if len(values) < 2:
        raise PassError(f"channel {channel}: need two V1 samples")
    ramp = (values[-1] - values[0]) / (len(values) - 1)
    k3 = hz_fit.CHANNELS[channel][3]
    return ramp / (k3 * 1e-3)


def trim_for(residual, sign):
    """Trim in half steps that leaves about 0.75 step of the given sign."""
    trim = round(2 * (sign * TARGET_STEPS - residual)) / 2
    if abs(trim) > 15.5:
        raise PassError(f"residual of {residual:.2f} steps is outside the trim range")
    return trim


def code_for(trim):
    """Sign-magnitude code {sign, half, b8, b4, b2, b1} of a trim in half steps."""
    half = abs(trim) % 1 >= 0.25
    code = wc.signed_code(math.copysign(math.floor(abs(trim)), trim), half=half)
    if trim < 0:
        code |= 1 << 5
    return code


def logic_plusargs(first, second=None):
    args = ["+cal_skip=0", "+trim_load=1", "+trim=" + wc.trim_word(first), f"+release_cycles={RELEASE_CYCLES}"]
    if second is not None:
        switch = (SYNC_FRAMES + PASS_FRAMES) * FRAME_CYCLES - 8
        args += ["+trim2=" + wc.trim_word(second), f"+second_after={switch}"]
    return args


def deck(env, plusargs, frames, saves, waves_name):
    stop_us = RELEASE_CYCLES * 0.0625 + frames * 8 + 0.3
    return wc.deck("Blume calibration pass", env, {}, plusargs, saves, saves, stop_us, waves_name)

def main():
    env = wc.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env["SIGNOFF_VDDD"])

    # Read each channel's residual from a short ramp with no trim
    saves = ["v(xdut.v1)"] + [f"v(xdut.p1e_{c})" for c in wc.CHANNELS]
    frames = SYNC_FRAMES + 1 + RAMP_FRAMES
    path = folder / "ramp.sp"
    path.write_text(deck(env, logic_plusargs([0, 0, 0, 0]), frames, saves, "ramp_waves.txt"))
    wc.run_ngspice(path, folder / "ramp.log")
    time, waves = wc.read_wrdata(folder / "ramp_waves.txt", ["v1"] + [f"p1e_{c}" for c in wc.CHANNELS])
    strobes = {c: waves[f"p1e_{c}"] for c in wc.CHANNELS}
    v1 = demux.demultiplex(time, waves["v1"], strobes, vdd / 2, count=RAMP_FRAMES + 1)
    residual = {c: residual_steps(v1[c], c) for c in wc.CHANNELS}
    for c in wc.CHANNELS:
        print(f"channel {c}: residual {residual[c]:+.2f} steps", flush=True)

    # Leave a positive residual in the first pass and a negative one in the second
    trims = {sign: {c: trim_for(residual[c], sign) for c in wc.CHANNELS} for sign in (1, -1)}
    codes = {sign: [code_for(trims[sign][c]) for c in wc.CHANNELS] for sign in (1, -1)}
    saves = ["v(cmp)", "v(xdut.h_latch)"]
    frames = SYNC_FRAMES + 2 * PASS_FRAMES
    path = folder / "pass.sp"
    path.write_text(deck(env, logic_plusargs(codes[1], codes[-1]), frames, saves, "pass_waves.txt"))
    wc.run_ngspice(path, folder / "pass.log")
    time, waves = wc.read_wrdata(folder / "pass_waves.txt", ["cmp", "latch"])

    # Read the latch's answer 50 ns after it falls back, once for each channel and pass
    edges = demux.falling_edges(time, waves["latch"], vdd / 2)
    if edges.size != 8:
        raise PassError(f"expected 8 decisions, found {edges.size}")
    answers = demux.sample_before(time, waves["cmp"], edges, -50e-9) > vddd / 2
    right = 0
    for index, (sign, c) in enumerate((s, c) for s in (1, -1) for c in wc.CHANNELS):
        left = residual[c] + trims[sign][c]
        expected = left > 0
        ok = bool(answers[index]) == expected
        right += ok
        print(f"channel {c}, pass {'+' if sign > 0 else '-'}: trim {trims[sign][c]:+.1f}, "
              f"left {left:+.2f} steps, read {'up' if answers[index] else 'down'}, {'right' if ok else 'WRONG'}",
              flush=True)
        print(f"left_{c}_{'pos' if sign > 0 else 'neg'}_steps = {left:.3f}")
    print(f"decisions_right = {right}")
    print(f"residual_max_steps = {max(abs(r) for r in residual.values()):.3f}")
    print(f"signs_right = {1 if right == 8 else 0}")


if __name__ == "__main__":
    try:
        main()
    except (wc.BenchError, demux.DemuxError, PassError) as error:
        wc.fail(error)
