"""Residual reading and trim choice of the calibration-pass bench"""

import pytest

import cal_pass_bench as bench
import hz_fit


def ramp(channel, steps, frames=3, start=1.5):
    k3 = hz_fit.CHANNELS[channel][3]
    return [start + n * steps * k3 * 1e-3 for n in range(frames)]


@pytest.mark.parametrize("channel", "abcd")
@pytest.mark.parametrize("steps", [3.45, -2.2, 0.4])
def test_residual_reads_back(channel, steps):
    assert bench.residual_steps(ramp(channel, steps), channel) == pytest.approx(steps, rel=1e-9)


def test_residual_scales_with_k3():
    # The same V1 ramp is 8.5 times more steps on A than on D
    values = ramp("d", 1.0)
    assert bench.residual_steps(values, "a") == pytest.approx(0.2694 / 0.0318, rel=1e-9)


def test_residual_needs_two_samples():
    with pytest.raises(bench.PassError):
        bench.residual_steps([1.5], "a")


@pytest.mark.parametrize("residual", [3.45, -2.2, 0.1, -0.6, 12.9, -14.6])
@pytest.mark.parametrize("sign", [1, -1])
def test_left_residual_has_the_asked_sign(residual, sign):
    trim = bench.trim_for(residual, sign)
    left = residual + trim
    assert 0.5 <= sign * left <= 1.0
    assert trim * 2 == round(trim * 2)


def test_trim_out_of_range_fails():
    with pytest.raises(bench.PassError):
        bench.trim_for(16.5, 1)


@pytest.mark.parametrize("trim, code", [
    (0.0, 0b000000), (2.5, 0b010010), (-2.5, 0b110010), (-0.5, 0b110000),
    (15.5, 0b011111), (-8.0, 0b101000), (1.0, 0b000001),
])
def test_codes(trim, code):
    assert bench.code_for(trim) == code
