#!/usr/bin/env python3
"""Step response of the whole circuit on transistors"""

import concurrent.futures
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import charge_read
import demux
import hz_fit
import wholechip as wc
from model import assemble, blocks, flip_block, residual, settling_block
from model.channel import CHANNELS, Blume, Params

RELEASE_CYCLES = 3
SETTLE_FRAMES = 2
RUN_FRAMES = 16
STEP_V = 0.5

# V1 is read 2.5 clocks before its channel's P1 ends, where the calibration pass reads it
V1_LEAD_S = 2.5 * 62.5e-9
SIGNALS = ["out", "v1", "vag"] + [f"p2e_{c}" for c in wc.CHANNELS] + [f"p1e_{c}" for c in wc.CHANNELS]


def deck(env, step_v, waves_name):
    stop_us = RELEASE_CYCLES * 0.0625 + (SETTLE_FRAMES + RUN_FRAMES) * 8 + 0.2
    vectors = ["v(out)", "v(xdut.v1)", "v(vag)"] + [f"v(xdut.{name})" for name in SIGNALS[3:]]
    levels = {c: f"pwl(0 {wc.VAG} 10n {wc.VAG + step_v})" for c in wc.CHANNELS}
    plusargs = ["+cal_skip=1", "+trim_load=1", "+trim=" + wc.trim_word([0, 0, 0, 0]),
                f"+release_cycles={RELEASE_CYCLES}"]
    return wc.deck("Blume step response", env, levels, plusargs, vectors, vectors, stop_us, waves_name)


def read_run(folder, name, vdd):
    """OUT at the end of each channel's P2 and V1 near the end of its P1, both less VAG."""
    time, waves = wc.read_wrdata(folder / f"step_{name}.txt", SIGNALS)
    print(f"demultiplexing OUT and V1 of the {name} step", flush=True)
    count = RUN_FRAMES + 2
    out = demux.demultiplex(time, waves["out"], {c: waves[f"p2e_{c}"] for c in wc.CHANNELS}, vdd / 2, count=count)
    v1, vo = {}, {}
    for c in wc.CHANNELS:
        p2_ends = demux.falling_edges(time, waves[f"p2e_{c}"], vdd / 2)[-count:]
        p1_ends = demux.falling_edges(time, waves[f"p1e_{c}"], vdd / 2)[-count:]
        charge_read.check_order(p1_ends, p2_ends)
        v1[c] = demux.sample_before(time, waves["v1"], p1_ends, V1_LEAD_S) - \
            demux.sample_before(time, waves["vag"], p1_ends, V1_LEAD_S)
        vo[c] = out[c] - demux.sample_before(time, waves["vag"], p2_ends, 3e-9)
    return out, v1, vo


def model_step(env, folder):
    """Channel D's step from the model, and each channel's normal-mode INT1 charge in steps.

    The model takes its parameters from block simulations that this bench makes itself.
    """
    def subfolder(name):
        path = folder / name
        path.mkdir(exist_ok=True)
        return path

    cells = blocks.simulate(env, subfolder("model_blocks"))
    settling = settling_block.simulate(env, subfolder("model_settling"), cells["operating_point"])
    flip = flip_block.simulate(env, subfolder("model_flip"), cells["operating_point"])
    charges = residual.simulate(env, subfolder("model_residual"), modes=("normal",))
    params = assemble.parameters(float(env["SIGNOFF_TEMP"]), cells, settling,
                                 assemble.plate_coupling(env["SIGNOFF_NETLIST"])[0],
                                 assemble.own_plates(env["SIGNOFF_NETLIST"]), charges, flip=flip)
    print(f"model: C3 {params['channels']['a']['k3']:.5f} of CI on channel A from the flip, "
          f"{flip['charge_square'] * 1e6:+.0f} uV a frame per V^2 of the held VO", flush=True)
    model = Params.from_dict(params)
    zero = dict.fromkeys(CHANNELS, 0)
    steps = {sign: Blume(model).run({c: np.full(RUN_FRAMES, sign * STEP_V) for c in CHANNELS}, zero, RUN_FRAMES)
             for sign in (1, -1)}
    response = (steps[1]["d"] - steps[-1]["d"]) / 2
    charge = {c: params["channels"][c]["q1_normal"] / (params["channels"][c]["k3"] * charge_read.STEP_V)
              for c in CHANNELS}
    return response, charge


def main():
    env = wc.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # Run a rising and a falling step together; their difference cancels the charge that every
    # frame adds to each integrator, which would otherwise read as gain and damping
    runs = {}
    for name, step_v in (("rise", STEP_V), ("fall", -STEP_V)):
        path = folder / f"step_{name}.sp"
        path.write_text(deck(env, step_v, f"step_{name}.txt"))
        runs[name] = path
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        modelled = pool.submit(model_step, env, folder)
        attempts = wc.run_ngspice_parallel(list(runs.values()))
        model_response, model_charge = modelled.result()

    samples, v1, vo = {}, {}, {}
    for name in runs:
        samples[name], v1[name], vo[name] = read_run(folder, name, vdd)

    with open(folder / "step_samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["channel", "frame", "rise_v", "fall_v"])
        for c in wc.CHANNELS:
            for n, (rise, fall) in enumerate(zip(samples["rise"][c], samples["fall"][c])):
                writer.writerow([c, n - 2, f"{rise:.7f}", f"{fall:.7f}"])

    # Fit the difference of the two runs, which cancels every constant charge
    difference = {c: samples["rise"][c] - samples["fall"][c] for c in wc.CHANNELS}
    per_channel = hz_fit.judge_samples(difference, 2 * STEP_V)

    # Read INT1's charge a frame on the half-sum, in steps of 1 mV at the output
    first = SETTLE_FRAMES + 1
    charge_gap = 0.0
    for c, figures in per_channel.items():
        k3, misfit = charge_read.fit_k3(v1["rise"][c] - v1["fall"][c], vo["rise"][c] - vo["fall"][c], first)
        common_v1 = (v1["rise"][c] + v1["fall"][c]) / 2
        common_vo = (vo["rise"][c] + vo["fall"][c]) / 2
        half_vo = (vo["rise"][c] - vo["fall"][c]) / 2
        charge, slope, misfit_charge = charge_read.int1_charge(common_v1, common_vo, k3, first, half_vo)
        steps = charge / (k3 * charge_read.STEP_V)
        _, c1, c0 = figures["fit"]
        even = charge_read.even_order(common_vo, half_vo, c1, c0, first)
        print(f"channel {c}: gain error {figures['gain_err_db']:.3f} dB, centre {figures['f0_hz']:.0f} Hz, "
              f"bandwidth {figures['bw_hz']:.0f} Hz; INT1 charge with no signal {charge * 1e6:+.2f} uV a frame "
              f"({steps:+.2f} steps), {slope * 1e6:+.0f} uV a frame per V^2 of the held VO, frames within "
              f"{misfit_charge * 1e6:.2f} uV; k3 {k3:.4f} (misfit {100 * misfit:.2f}%); output even-order term "
              f"{even:+.4f} /V", flush=True)
        print(f"charge_{c}_steps = {steps:.4f}")
        print(f"model_charge_{c}_steps = {model_charge[c]:.4f}")
        charge_gap = max(charge_gap, abs(model_charge[c] - steps))
        print(f"k3_{c} = {k3:.5f}")
        print(f"charge_square_{c}_uv = {slope * 1e6:.2f}")
        print(f"even_{c}_per_v = {even:.5f}")
    for key, value in hz_fit.worst(per_channel).items():
        print(f"{key} = {value:.4f}")

    # Compare the model's step on channel D with the transistors' over the 16 frames
    transistor = difference["d"][2:] / 2
    gap = np.abs(model_response - transistor)
    print("channel d: frame, transistors, model (V): " + ", ".join(
        f"{n} {t:+.4f} {m:+.4f}" for n, (t, m) in enumerate(zip(transistor, model_response))), flush=True)
    print(f"agree_pct = {100 * gap.max() / np.abs(transistor).max():.4f}")
    print(f"charge_gap_steps = {charge_gap:.4f}")
    print(f"attempts = {attempts}")


if __name__ == "__main__":
    try:
        main()
    except (wc.BenchError, demux.DemuxError, hz_fit.FitError, charge_read.ChargeError, blocks.BlockError,
            assemble.AssembleError) as error:
        wc.fail(error)
