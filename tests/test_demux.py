"""Demultiplexing of the output pin"""

import numpy as np
import pytest

import demux

FRAME = 8e-6


def record(frames=6, offset=0.3e-6):
    """A pin that shows 0.1 V x frame number during P2 and -1 V elsewhere, and its P2 strobe."""
    time = np.arange(0, frames * FRAME + offset, 5e-9)
    phase = (time - offset) % FRAME
    frame = np.floor((time - offset) / FRAME)
    p2 = (phase >= 1.0e-6) & (phase < 1.9375e-6) & (time >= offset)
    out = np.where(p2, 0.1 * frame, -1.0)
    strobe = np.where(p2, 3.3, 0.0)
    return time, out, strobe


def test_samples_at_the_end_of_p2():
    time, out, strobe = record()
    samples = demux.demultiplex(time, out, {"a": strobe}, 1.65)
    assert samples["a"] == pytest.approx(0.1 * np.arange(6), abs=1e-9)


def test_rising_edge_would_read_other_values():
    # Sampling on the rising edge reads the pin outside P2: the falling edge must be used
    time, out, strobe = record()
    rising = demux.falling_edges(time, 3.3 - strobe, 1.65)
    values = demux.sample_before(time, out, rising, 3e-9)
    assert np.all(values == pytest.approx(-1.0))
    assert not np.allclose(values, demux.demultiplex(time, out, {"a": strobe}, 1.65)["a"])


def test_keeps_the_last_samples():
    time, out, strobe = record()
    samples = demux.demultiplex(time, out, {"a": strobe}, 1.65, count=4)
    assert samples["a"] == pytest.approx([0.2, 0.3, 0.4, 0.5], abs=1e-9)


def test_truncated_record_fails():
    time, out, strobe = record(frames=3)
    with pytest.raises(demux.DemuxError, match="truncated"):
        demux.demultiplex(time, out, {"a": strobe}, 1.65, count=5)


def test_missing_edge_fails():
    time, out, strobe = record()
    strobe = strobe.copy()
    strobe[(time > 2.5 * FRAME) & (time < 3.5 * FRAME)] = 0.0
    with pytest.raises(demux.DemuxError, match="one frame apart"):
        demux.demultiplex(time, out, {"a": strobe}, 1.65)


def test_garbled_time_fails():
    time, out, strobe = record()
    time = time.copy()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(demux.DemuxError):
        demux.demultiplex(time, out, {"a": strobe}, 1.65)


def test_unequal_lengths_fail():
    time, out, strobe = record()
    with pytest.raises(demux.DemuxError):
        demux.demultiplex(time, out[:-1], {"a": strobe}, 1.65)
