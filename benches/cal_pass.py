#!/usr/bin/env python3
"""One calibration pass on transistors, read in both polarities"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import cal_read
import demux
import wholechip as wc

RELEASE_CYCLES = 3
FRAME_CYCLES = 128
CLOCK_S = 62.5e-9
SYNC_FRAMES = 2
AZ_FRAME = SYNC_FRAMES
DECISION_FRAME = AZ_FRAME + cal_read.FRAMES_PER_READ

# Ramp: no trim for two frames after the auto-zero frame, then RAMP_TRIM steps for two
RAMP_SWITCH = 3
RAMP_TRIM = 8
RAMP_FRAMES = SYNC_FRAMES + 1 + 2 * (RAMP_SWITCH - 1)

# Pass: the read, and one frame after the decision to show V1's trend across it
PASS_FRAMES = DECISION_FRAME + 2

# A step on channel A is 127 aC a frame. With ngspice's truncation tolerance for XSPICE decks,
# reltol=1e-3 read every residual within 0.1 step of a run at 3e-4 (tt and one mismatch sample),
# with a third fewer time points
RELTOL = 1e-3

# V1 is read half a clock before the auto-zero sample is taken and the latch fires, two clocks
# before P1 ends, so that neither the preamp reset's release nor the latch's kickback is in it
READ_LEAD_S = 2.5 * CLOCK_S
STROBES = [f"p1e_{c}" for c in wc.CHANNELS]
SAVES = ["v(xdut.v1)", "v(vag)"] + [f"v(xdut.{s})" for s in STROBES] + ["v(cmp)", "v(xdut.h_latch)"]


def logic_plusargs(first, second=None, switch_frame=None):
    args = ["+cal_skip=0", "+trim_load=1", "+trim=" + wc.trim_word(first), f"+release_cycles={RELEASE_CYCLES}"]
    if second is not None:
        args += ["+trim2=" + wc.trim_word(second), f"+second_after={switch_frame * FRAME_CYCLES - 8}"]
    return args


def mismatch_sample(env):
    """True when the run's own model header loads the kit's mismatch sections."""
    header = Path(env["SIGNOFF_HEADER"])
    sections = [line.split()[-1] for line in header.read_text().splitlines() if line.lower().startswith(".lib ")]
    if not sections:
        raise wc.BenchError(f"{header} loads no model section")
    return any(section.endswith("_mismatch") for section in sections)


def pass_signs(env):
    """Sign to leave on each channel in each pass run.

    A corner reads both signs on every channel in two runs. A mismatch sample reads one run with
    A and C left positive and B and D negative, swapped from one seed to the next, so that the
    samples together still read both signs on every channel.
    """
    both = {"pos": {c: 1 for c in wc.CHANNELS}, "neg": {c: -1 for c in wc.CHANNELS}}
    if not mismatch_sample(env):
        return both
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed.isdigit():
        raise wc.BenchError(f"a mismatch sample needs a numeric SIGNOFF_SEED, not {seed!r}")
    first = 1 if int(seed) % 2 else -1
    signs = {c: first * (1 if index % 2 == 0 else -1) for index, c in enumerate(wc.CHANNELS)}
    return {"split": signs}


def code_for(trim):
    """Sign-magnitude code of a trim in half steps."""
    magnitude = abs(trim)
    return wc.signed_code(int(magnitude) * (1 if trim >= 0 else -1), half=magnitude % 1 >= 0.25) | \
        ((trim < 0) << 5)


def write_deck(env, name, plusargs, frames, dut):
    stop_us = RELEASE_CYCLES * 0.0625 + frames * 8 + 0.3
    path = Path(env["SIGNOFF_DIR"]) / f"{name}.sp"
    path.write_text(wc.deck("Blume calibration pass", env, {}, plusargs, SAVES, SAVES, stop_us,
                            f"{name}_waves.txt", dut=dut, reltol=RELTOL))
    return path


def read_v1(folder, name, frames, vdd):
    """V1 less VAG at the read instant of each frame, per channel, the first SYNC frame dropped."""
    names = ["v1", "vag"] + STROBES + ["cmp", "latch"]
    time, waves = wc.read_wrdata(folder / f"{name}_waves.txt", names)
    values = {}
    for c in wc.CHANNELS:
        ends = demux.falling_edges(time, waves[f"p1e_{c}"], vdd / 2)
        if ends.size != frames:
            raise cal_read.ReadError(f"{name}: channel {c} has {ends.size} P1 phases, {frames} expected")
        v1 = demux.sample_before(time, waves["v1"], ends, READ_LEAD_S)
        vag = demux.sample_before(time, waves["vag"], ends, READ_LEAD_S)
        values[c] = v1 - vag
    return time, waves, values


def main():
    # Run the INT1 half, or with --whole the whole circuit, against which the half was checked once
    arguments = sys.argv[1:]
    if arguments not in ([], ["--whole"]):
        raise wc.BenchError(f"unknown arguments {' '.join(arguments)}; the only option is --whole")
    dut = "blume" if arguments else "blume_int1"
    env = wc.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env["SIGNOFF_VDDD"])
    attempts = 1

    # Read each channel's residual and the DAC's step from a ramp with no trim, then a trim
    print("ramp: residual and DAC step", flush=True)
    zero = [0, 0, 0, 0]
    ramp = [wc.signed_code(RAMP_TRIM)] * 4
    path = write_deck(env, "ramp", logic_plusargs(zero, ramp, AZ_FRAME + RAMP_SWITCH), RAMP_FRAMES, dut)
    attempts = max(attempts, wc.run_ngspice(path))
    _, _, v1 = read_v1(folder, "ramp", RAMP_FRAMES, vdd)
    residual, step = {}, {}
    for c in wc.CHANNELS:
        ramp_v1 = v1[c][AZ_FRAME:]
        before, after = cal_read.ramp_reading(ramp_v1, RAMP_SWITCH)
        step[c] = cal_read.dac_step(before, after, RAMP_TRIM)
        residual[c] = before / step[c]
        az_step = cal_read.one_time_step(ramp_v1, 0, before)
        print(f"channel {c}: residual {residual[c]:+.2f} steps, DAC step {step[c] * 1e6:+.2f} uV a frame, "
              f"step after auto-zero {az_step * 1e6:+.1f} uV", flush=True)
        print(f"residual_{c}_steps = {residual[c]:.4f}")

    # Leave about 0.75 step of each sign on every channel, the two polarities in parallel runs
    passes = pass_signs(env)
    trims = {tag: {c: cal_read.trim_for(residual[c], signs[c]) for c in wc.CHANNELS}
             for tag, signs in passes.items()}
    paths = []
    for tag in passes:
        codes = [code_for(trims[tag][c]) for c in wc.CHANNELS]
        paths.append(write_deck(env, f"pass_{tag}", logic_plusargs(codes), PASS_FRAMES, dut))
    attempts = max(attempts, wc.run_ngspice_parallel(paths))

    right, failures, worst_step = 0, [], 0.0
    for tag, signs in passes.items():
        time, waves, v1 = read_v1(folder, f"pass_{tag}", PASS_FRAMES, vdd)
        latch_ends = demux.falling_edges(time, waves["latch"], vdd / 2)
        if latch_ends.size != 4:
            raise cal_read.ReadError(f"pass {tag}: {latch_ends.size} decisions, 4 expected")
        answers = demux.sample_before(time, waves["cmp"], latch_ends, -50e-9) > vddd / 2
        for index, c in enumerate(wc.CHANNELS):
            series = v1[c][AZ_FRAME:]
            steady = cal_read.slope(series, 1, cal_read.FRAMES_PER_READ - 1)
            left = cal_read.left_residual(series, 0, cal_read.FRAMES_PER_READ, step[c])
            rose = series[cal_read.FRAMES_PER_READ] > series[0]
            ok = bool(answers[index]) == rose
            right += ok
            az_step = cal_read.one_time_step(series, 0, steady)
            decision_step = cal_read.one_time_step(series, cal_read.FRAMES_PER_READ, steady)
            worst_step = max(worst_step, abs(az_step), abs(decision_step))
            print(f"channel {c}, pass {tag}: trim {trims[tag][c]:+.1f}, predicted {residual[c] + trims[tag][c]:+.2f} "
                  f"steps, measured {left:+.2f} steps, read {'up' if answers[index] else 'down'}, "
                  f"{'right' if ok else 'WRONG'}; one-time steps {az_step * 1e6:+.1f} uV after the auto-zero, "
                  f"{decision_step * 1e6:+.1f} uV after the decision", flush=True)
            print(f"left_{c}_{tag}_steps = {left:.4f}")
            try:
                cal_read.check_left(left, signs[c])
            except cal_read.ReadError as error:
                failures.append(f"channel {c}, pass {tag}: {error}")

    print(f"decisions_right = {right}")
    print(f"one_time_step_uv = {worst_step * 1e6:.2f}")
    print(f"decisions_read = {4 * len(passes)}")
    print(f"signs_right = {1 if right == 4 * len(passes) else 0}")
    print(f"attempts = {attempts}")
    if failures:
        raise cal_read.ReadError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (wc.BenchError, demux.DemuxError, cal_read.ReadError) as error:
        wc.fail(error)
