"""Second-order fit of the step response"""

import math

import numpy as np
import pytest

import hz_fit


def step_response(g, c1, c0, amplitude=0.5, frames=16, offset=0.0):
    history = [0.0, 0.0]
    for n in range(frames):
        history.append(g * amplitude * (n == 0) - c1 * history[-1] - c0 * history[-2])
    return [offset, offset] + [v + offset for v in history[2:]]


@pytest.mark.parametrize("channel", "abcd")
def test_nominal_channel_has_no_error(channel):
    samples = step_response(*hz_fit.nominal(channel), offset=1.5)
    figures = hz_fit.judge_samples({channel: samples}, 0.5)[channel]
    assert figures["gain_err_db"] < 1e-6
    assert figures["f0_hz"] == pytest.approx(hz_fit.CHANNELS[channel][0], rel=0.005)
    assert figures["bw_hz"] == pytest.approx(1500, rel=0.005)


def test_double_gain_reads_six_db():
    g, c1, c0 = hz_fit.nominal("d")
    figures = hz_fit.judge_samples({"d": step_response(2 * g, c1, c0)}, 0.5)["d"]
    assert figures["gain_err_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_half_amplitude_reads_six_db():
    # A step of half the size that the fit is told reads as half the gain
    g, c1, c0 = hz_fit.nominal("c")
    figures = hz_fit.judge_samples({"c": step_response(g, c1, c0, amplitude=0.25)}, 0.5)["c"]
    assert figures["gain_err_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_inverted_output_fails():
    g, c1, c0 = hz_fit.nominal("b")
    with pytest.raises(hz_fit.FitError, match="inverted"):
        hz_fit.judge_samples({"b": step_response(-g, c1, c0)}, 0.5)


def test_swapped_capacitors_move_the_centre():
    # C2A and C2B exchanged: channel A's k2 becomes B's
    _, k1, k2, k3, k4 = hz_fit.CHANNELS["a"]
    k2 = hz_fit.CHANNELS["b"][2]
    g, c1, c0 = k1 / (1 + k4), (k2 * k3 - k4 - 2) / (1 + k4), 1 / (1 + k4)
    figures = hz_fit.judge_samples({"a": step_response(g, c1, c0)}, 0.5)["a"]
    assert figures["gain_err_db"] < 0.5
    assert figures["f0_err_pct"] > 5


def test_worst_takes_the_largest_in_either_order():
    low = {"gain_err_db": 0.1, "f0_err_pct": 3.0, "bw_err_pct": 0.5}
    high = {"gain_err_db": 0.4, "f0_err_pct": 1.0, "bw_err_pct": 2.0}
    for order in ({"a": low, "b": high}, {"a": high, "b": low}):
        assert hz_fit.worst(order) == {"gain_err_db": 0.4, "f0_err_pct": 3.0, "bw_err_pct": 2.0}


def test_truncated_record_fails():
    with pytest.raises(hz_fit.FitError):
        hz_fit.judge_samples({"a": step_response(*hz_fit.nominal("a"))[:6]}, 0.5)


def test_garbled_sample_fails():
    samples = step_response(*hz_fit.nominal("a"))
    samples[5] = float("nan")
    with pytest.raises(hz_fit.FitError):
        hz_fit.judge_samples({"a": samples}, 0.5)


def test_flat_record_fails():
    with pytest.raises(hz_fit.FitError):
        hz_fit.judge_samples({"a": [1.5] * 18}, 0.5)
