"""Demultiplex Blume's output pin into per-channel sample sequences"""

import numpy as np

FRAME_S = 8e-6


class DemuxError(ValueError):
    pass


def falling_edges(time, wave, threshold):
    """Times where a wave crosses the threshold downwards, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1:
        raise DemuxError("time and wave must be one-dimensional and of equal length")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise DemuxError("time must be increasing and hold at least two points")
    above = wave >= threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    w0, w1 = wave[index], wave[index + 1]
    return t0 + (threshold - w0) * (t1 - t0) / (w1 - w0)


def sample_before(time, wave, instants, lead):
    """Values of the wave a fixed lead before each instant."""
    times = np.asarray(instants) - lead
    if times.size and (times[0] < time[0] or times[-1] > time[-1]):
        raise DemuxError("a sampling instant lies outside the record")
    return np.interp(times, time, wave)


def demultiplex(time, out, strobes, threshold, lead=3e-9, frame=FRAME_S, count=None):
    """Sample OUT just before the end of each channel's P2.

    strobes maps a channel name to the waveform of its P2 control; each falling
    edge ends one output sample. Edges must come once a frame; a record with a
    missing or extra edge is refused.
    """
    if np.shape(out) != np.shape(time):
        raise DemuxError("OUT and time must be of equal length")
    samples = {}
    for name, strobe in strobes.items():
        edges = falling_edges(time, strobe, threshold)
        if count is not None:
            if edges.size < count:
                raise DemuxError(f"channel {name}: {edges.size} samples, {count} needed (truncated record?)")
            edges = edges[-count:]
        if edges.size < 2:
            raise DemuxError(f"channel {name}: fewer than two P2 edges")
        spacing = np.diff(edges)
        if np.any(np.abs(spacing - frame) > 0.01 * frame):
            raise DemuxError(f"channel {name}: P2 edges are not one frame apart")
        samples[name] = sample_before(time, out, edges, lead)
    return samples
