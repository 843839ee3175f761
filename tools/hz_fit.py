"""Second-order fit of a channel's step response to Blume's H(z)"""

import cmath
import math

import numpy as np

FRAME_S = 8e-6

# Channel centre, coefficients k1, k2, k3, k4
CHANNELS = {
    "a": (1000.0, 0.07826, 0.0826, 0.0318, 0.07828),
    "b": (1500.0, 0.07822, 0.0998, 0.0591, 0.07828),
    "c": (3500.0, 0.07798, 0.2082, 0.1540, 0.07828),
    "d": (6000.0, 0.07739, 0.3479, 0.2694, 0.07828),
}
BANDWIDTH_HZ = 1500.0


class FitError(ValueError):
    pass


def nominal(channel):
    """Normalised H(z) = g (z^2 - z) / (z^2 + c1 z + c0) from the channel's coefficients."""
    _, k1, k2, k3, k4 = CHANNELS[channel]
    return k1 / (1 + k4), (k2 * k3 - k4 - 2) / (1 + k4), 1 / (1 + k4)


def response(g, c1, c0, frequency, frame=FRAME_S):
    z = cmath.exp(2j * math.pi * frequency * frame)
    return g * (z * z - z) / (z * z + c1 * z + c0)


def fit_step(samples, amplitude, before=(0.0, 0.0)):
    """Fit y[n] + c1 y[n-1] + c0 y[n-2] = g A delta[n] + e to a step response.

    samples: output samples from the first frame after reset, relative to any
    reference; before: the two samples ahead of them, in the same reference.
    Returns g, c1, c0, e.
    """
    y = np.asarray(samples, dtype=float)
    if y.ndim != 1 or y.size < 8:
        raise FitError("need at least eight samples")
    if not np.all(np.isfinite(y)) or not all(math.isfinite(b) for b in before):
        raise FitError("samples must be finite")
    if amplitude == 0:
        raise FitError("the step amplitude must not be zero")
    history = np.concatenate([np.asarray(before, dtype=float)[::-1], y])
    rows, target = [], []
    for n in range(y.size):
        previous, older = history[n + 1], history[n]
        rows.append([amplitude if n == 0 else 0.0, -previous, -older, 1.0])
        target.append(y[n])
    solution, _, rank, _ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)
    if rank < 4:
        raise FitError("step response does not determine the fit")
    g, c1, c0, e = solution
    return float(g), float(c1), float(c0), float(e)


def peak(g, c1, c0, frame=FRAME_S):
    """Centre frequency, -3 dB bandwidth and peak gain of a fitted bandpass."""
    grid = np.linspace(10.0, 0.5 / frame, 40000)
    gain = np.array([abs(response(g, c1, c0, f, frame)) for f in grid])
    top = int(np.argmax(gain))
    if top == 0 or top == grid.size - 1:
        raise FitError("fitted response has no bandpass peak")
    level = gain[top] / math.sqrt(2)
    low = np.nonzero(gain[:top] < level)[0]
    high = np.nonzero(gain[top:] < level)[0]
    if low.size == 0 or high.size == 0:
        raise FitError("fitted response has no -3 dB edges")
    return float(grid[top]), float(grid[top + high[0]] - grid[low[-1]]), float(gain[top])


def judge(channel, g, c1, c0, frame=FRAME_S):
    """Gain error at the nominal centre in dB, and the fitted centre and bandwidth errors in %."""
    centre = CHANNELS[channel][0]
    fitted = abs(response(g, c1, c0, centre, frame))
    expected = abs(response(*nominal(channel), centre, frame))
    if fitted <= 0:
        raise FitError("fitted gain is zero at the centre")
    ratio = response(g, c1, c0, centre, frame) / response(*nominal(channel), centre, frame)
    if abs(cmath.phase(ratio)) > math.pi / 2:
        raise FitError(f"channel {channel}: fitted response is inverted at its centre")
    f0, bandwidth, _ = peak(g, c1, c0, frame)
    return {
        "gain_err_db": abs(20 * math.log10(fitted / expected)),
        "f0_err_pct": 100 * abs(f0 - centre) / centre,
        "bw_err_pct": 100 * abs(bandwidth - BANDWIDTH_HZ) / BANDWIDTH_HZ,
        "f0_hz": f0,
        "bw_hz": bandwidth,
    }


def worst(per_channel):
    """Largest value of each figure over the channels."""
    if not per_channel:
        raise FitError("no channel to judge")
    keys = ("gain_err_db", "f0_err_pct", "bw_err_pct")
    return {k: max(figures[k] for figures in per_channel.values()) for k in keys}


def judge_samples(samples, amplitude):
    """Fit every channel's demultiplexed samples; the first two are the reset frames.

    Returns each channel's figures and its fitted g, c1 and c0.
    """
    result = {}
    for channel, values in samples.items():
        values = list(values)
        if len(values) < 10:
            raise FitError(f"channel {channel}: {len(values)} samples, at least 10 needed")
        g, c1, c0, _ = fit_step(values[2:], amplitude, before=(values[1], values[0]))
        result[channel] = judge(channel, g, c1, c0)
        result[channel]["fit"] = (g, c1, c0)
    return result
