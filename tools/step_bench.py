#!/usr/bin/env python3
"""Step response of the whole circuit on transistors"""

import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import demux
import hz_fit
import wholechip as wc

RELEASE_CYCLES = 3
SETTLE_FRAMES = 2
RUN_FRAMES = 16
STEP_V = 0.5


def deck(env):
    stop_us = RELEASE_CYCLES * 0.0625 + (SETTLE_FRAMES + RUN_FRAMES) * 8 + 0.2
    strobes = " ".join(f"v(xdut.p2e_{c})" for c in wc.CHANNELS)
    levels = {c: f"pwl(0 {wc.VAG} 10n {wc.VAG + STEP_V})" for c in wc.CHANNELS}
    return "\n".join([
        "* Blume step response",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        wc.hierarchy_includes(),
        wc.OPTIONS,
        wc.supplies(),
        wc.inputs(levels),
        wc.dut_line(),
        wc.logic_lines(["+cal_skip=1", "+trim_load=1", "+trim=" + wc.trim_word([0, 0, 0, 0]),
                        f"+release_cycles={RELEASE_CYCLES}"]),
        f".save v(out) {strobes} v(xdut.v1)",
        ".control",
        f"tran 50n {stop_us:.3f}u",
        f"wrdata step_waves.txt v(out) {strobes}",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    env = wc.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    deck_path = folder / "step.sp"
    deck_path.write_text(deck(env))
    wc.run_ngspice(deck_path, folder / "step.log")

    names = ["out"] + [f"p2e_{c}" for c in wc.CHANNELS]
    time, waves = wc.read_wrdata(folder / "step_waves.txt", names)
    print("demultiplexing OUT", flush=True)
    strobes = {c: waves[f"p2e_{c}"] for c in wc.CHANNELS}
    samples = demux.demultiplex(time, waves["out"], strobes, vdd / 2, count=RUN_FRAMES + 2)

    with open(folder / "step_samples.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["channel", "frame", "out_v"])
        for c in wc.CHANNELS:
            for n, value in enumerate(samples[c]):
                writer.writerow([c, n - 2, f"{value:.7f}"])

    per_channel = hz_fit.judge_samples(samples, STEP_V)
    for c, figures in per_channel.items():
        print(f"channel {c}: gain error {figures['gain_err_db']:.3f} dB, centre {figures['f0_hz']:.0f} Hz, "
              f"bandwidth {figures['bw_hz']:.0f} Hz", flush=True)
    for key, value in hz_fit.worst(per_channel).items():
        print(f"{key} = {value:.4f}")

if __name__ == "__main__":
    try:
        main()
    except (wc.BenchError, demux.DemuxError, hz_fit.FitError) as error:
        wc.fail(error)
