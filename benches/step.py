#!/usr/bin/env python3
"""Step response of the whole circuit on transistors"""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import demux
import hz_fit
import wholechip as wc

RELEASE_CYCLES = 3
SETTLE_FRAMES = 2
RUN_FRAMES = 16
STEP_V = 0.5


def deck(env, step_v, waves_name):
    stop_us = RELEASE_CYCLES * 0.0625 + (SETTLE_FRAMES + RUN_FRAMES) * 8 + 0.2
    strobes = [f"v(xdut.p2e_{c})" for c in wc.CHANNELS]
    levels = {c: f"pwl(0 {wc.VAG} 10n {wc.VAG + step_v})" for c in wc.CHANNELS}
    plusargs = ["+cal_skip=1", "+trim_load=1", "+trim=" + wc.trim_word([0, 0, 0, 0]),
                f"+release_cycles={RELEASE_CYCLES}"]
    return wc.deck("Blume step response", env, levels, plusargs, ["v(out)"] + strobes + ["v(xdut.v1)"],
                   ["v(out)"] + strobes, stop_us, waves_name)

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
    attempts = wc.run_ngspice_parallel(list(runs.values()))

    names = ["out"] + [f"p2e_{c}" for c in wc.CHANNELS]
    samples = {}
    for name in runs:
        time, waves = wc.read_wrdata(folder / f"step_{name}.txt", names)
        print(f"demultiplexing OUT of the {name} step", flush=True)
        strobes = {c: waves[f"p2e_{c}"] for c in wc.CHANNELS}
        samples[name] = demux.demultiplex(time, waves["out"], strobes, vdd / 2, count=RUN_FRAMES + 2)

    with open(folder / "step_samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["channel", "frame", "rise_v", "fall_v"])
        for c in wc.CHANNELS:
            for n, (rise, fall) in enumerate(zip(samples["rise"][c], samples["fall"][c])):
                writer.writerow([c, n - 2, f"{rise:.7f}", f"{fall:.7f}"])

    difference = {c: samples["rise"][c] - samples["fall"][c] for c in wc.CHANNELS}
    common = {c: (samples["rise"][c] + samples["fall"][c]) / 2 - wc.VAG for c in wc.CHANNELS}
    per_channel = hz_fit.judge_samples(difference, 2 * STEP_V, common)
    for c, figures in per_channel.items():
        print(f"channel {c}: gain error {figures['gain_err_db']:.3f} dB, centre {figures['f0_hz']:.0f} Hz, "
              f"bandwidth {figures['bw_hz']:.0f} Hz, output offset at zero trim {figures['offset_mv']:+.2f} mV",
              flush=True)
        print(f"offset_{c}_mv = {figures['offset_mv']:.4f}")
    for key, value in hz_fit.worst(per_channel).items():
        print(f"{key} = {value:.4f}")
    print(f"attempts = {attempts}")

if __name__ == "__main__":
    try:
        main()
    except (wc.BenchError, demux.DemuxError, hz_fit.FitError) as error:
        wc.fail(error)
