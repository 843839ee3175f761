#!/usr/bin/env python3
"""Plot the demultiplexed step response against the nominal H(z)"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import hz_fit

STEP_V = 0.5


def read_samples(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"error: no samples file {path}")
    samples = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != ["channel", "frame", "rise_v", "fall_v"]:
        raise SystemExit(f"error: {path} has no channel,frame,rise_v,fall_v header")
    for row in rows[1:]:
        if len(row) != 4:
            raise SystemExit(f"error: garbled line in {path}: {row}")
        try:
            # Half the difference of the rising and falling steps, free of offsets
            samples.setdefault(row[0], []).append((int(row[1]), (float(row[2]) - float(row[3])) / 2))
        except ValueError:
            raise SystemExit(f"error: garbled line in {path}: {row}") from None
    return samples


def nominal_step(channel, frames):
    g, c1, c0 = hz_fit.nominal(channel)
    history = [0.0, 0.0]
    for n in range(frames):
        history.append(g * STEP_V * (n == 0) - c1 * history[-1] - c0 * history[-2])
    return history[2:]


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_step.py SAMPLES.csv OUT.png")
    samples = read_samples(sys.argv[1])
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex=True)
    for axis, channel in zip(axes.flat, "abcd"):
        if channel not in samples:
            raise SystemExit(f"error: channel {channel} missing from {sys.argv[1]}")
        frames, values = zip(*samples[channel])
        run = [(n, v) for n, v in zip(frames, values) if n >= 0]
        ideal = nominal_step(channel, len(run))
        axis.plot([n for n, _ in run], [1e3 * v for _, v in run], "o", label="transistors")
        axis.plot(range(len(ideal)), [1e3 * v for v in ideal], "-", label="H(z)")
        axis.set_title(f"Channel {channel.upper()} ({hz_fit.CHANNELS[channel][0] / 1e3:g} kHz)")
        axis.set_ylabel("OUT (mV)")
        axis.grid(True, alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("frame (8 us)")
    axes[0][0].legend()
    figure.suptitle("Steps of +/-0.5 V on all inputs, half their difference, tt, transistors with the extracted integrator core")
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=80)
    print(f"wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
