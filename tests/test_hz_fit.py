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


def settle_to(e, c1, c0, frames=18, start=(0.0, 0.0)):
    history = list(start)
    for _ in range(frames):
        history.append(e - c1 * history[-1] - c0 * history[-2])
    return history[2:]


@pytest.mark.parametrize("channel", "ad")
@pytest.mark.parametrize("offset", [3e-3, -8.8e-3])
def test_offset_reads_the_settled_level(channel, offset):
    _, c1, c0 = hz_fit.nominal(channel)
    e = offset * (1 + c1 + c0)
    level = settle_to(e, c1, c0)
    assert hz_fit.fit_offset(level, c1, c0)[1] == pytest.approx(offset, rel=1e-9)


def test_offset_with_other_poles_is_not_the_offset():
    # The poles of channel A read channel D's response about a factor away from its level
    _, c1, c0 = hz_fit.nominal("d")
    level = settle_to(2e-3 * (1 + c1 + c0), c1, c0)
    _, a1, a0 = hz_fit.nominal("a")
    assert abs(hz_fit.fit_offset(level, a1, a0)[1] - 2e-3) > 0.2e-3


def test_offset_of_garbled_samples_fails():
    with pytest.raises(hz_fit.FitError):
        hz_fit.fit_offset([0.0, float("nan")] + [0.0] * 8, -1.8, 0.9)
    with pytest.raises(hz_fit.FitError):
        hz_fit.fit_offset([0.0] * 5, -1.8, 0.9)
