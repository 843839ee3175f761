"""Calibration pass readings"""

import math

import numpy as np
import pytest

import cal_read

# V1 moves by the residual times the DAC step each frame; numbers in volts
STEP_A = 31.8e-6


def ramp(residual, step, trim=0.0, frames=7, switch=4, trim_after=8.0, az_kick=-110e-6, start=0.0):
    """V1 at each frame's read instant: an auto-zero frame, then a ramp with a one-time kick."""
    values, level = [start], start
    for frame in range(1, frames):
        rate = (residual + (trim_after if frame >= switch else trim)) * step
        level += rate + (az_kick if frame == 1 else 0.0)
        values.append(level)
    return np.array(values)


@pytest.mark.parametrize("residual", [-6.92, -0.4, 3.3, 11.0])
@pytest.mark.parametrize("step", [STEP_A, -2.16e-3 / 8])
def test_ramp_reads_residual_and_step(residual, step):
    before, after = cal_read.ramp_reading(ramp(residual, step), 4)
    measured = cal_read.dac_step(before, after, 8)
    assert measured == pytest.approx(step, rel=1e-9)
    assert before / measured == pytest.approx(residual, rel=1e-9)


def test_ramp_leaves_out_the_kick_after_auto_zero():
    # A -110 uV kick averaged into the slope read channel A about 1.7 steps off
    values = ramp(-6.92, STEP_A)
    before, after = cal_read.ramp_reading(values, 4)
    assert before / cal_read.dac_step(before, after, 8) == pytest.approx(-6.92, abs=1e-6)
    assert cal_read.one_time_step(values, 0, before) == pytest.approx(-110e-6, rel=1e-6)


def test_ramp_needs_frames_after_the_switch():
    with pytest.raises(cal_read.ReadError):
        cal_read.ramp_reading(ramp(1.0, STEP_A)[:5], 4)


def test_ramp_needs_frames_before_the_switch():
    with pytest.raises(cal_read.ReadError):
        cal_read.ramp_reading(ramp(1.0, STEP_A, switch=2), 2)


def test_shortest_ramp_reads_back():
    values = ramp(-3.3, STEP_A, frames=5, switch=3)
    before, after = cal_read.ramp_reading(values, 3)
    assert before / cal_read.dac_step(before, after, 8) == pytest.approx(-3.3, rel=1e-9)


def test_garbled_ramp_fails():
    values = ramp(1.0, STEP_A)
    values[3] = math.nan
    with pytest.raises(cal_read.ReadError):
        cal_read.ramp_reading(values, 4)


def test_a_trim_that_does_not_move_the_slope_fails():
    with pytest.raises(cal_read.ReadError):
        cal_read.dac_step(1e-4, 1e-4, 8)
    with pytest.raises(cal_read.ReadError):
        cal_read.dac_step(1e-4, 2e-4, 0)


@pytest.mark.parametrize("residual, sign, trim", [(-6.92, 1, 7.5), (-6.92, -1, 6.0), (2.6, 1, -2.0),
                                                  (2.6, -1, -3.5), (0.0, 1, 1.0), (0.0, -1, -1.0)])
def test_trim_leaves_three_quarters_of_a_step(residual, sign, trim):
    assert cal_read.trim_for(residual, sign) == trim
    assert 0.5 <= sign * (residual + trim) <= 1.0


def test_trim_outside_the_range_fails():
    with pytest.raises(cal_read.ReadError):
        cal_read.trim_for(17.0, 1)


@pytest.mark.parametrize("left", [0.75, -0.75, 1.1, -0.3])
def test_left_residual_reads_back(left):
    values = ramp(left, STEP_A, frames=10, switch=99)
    assert cal_read.left_residual(values, 0, 8, STEP_A) == pytest.approx(left - 110e-6 / 8 / STEP_A, rel=1e-9)


def test_left_residual_of_twice_the_step_reads_half():
    values = ramp(0.75, 2 * STEP_A, frames=10, switch=99, az_kick=0.0)
    assert cal_read.left_residual(values, 0, 8, STEP_A) == pytest.approx(1.5, rel=1e-9)
    assert cal_read.left_residual(values, 0, 8, -STEP_A) == pytest.approx(-1.5, rel=1e-9)


def test_left_residual_spans_eight_frames():
    values = ramp(0.75, STEP_A, frames=10, switch=99)
    with pytest.raises(cal_read.ReadError):
        cal_read.left_residual(values, 1, 8, STEP_A)
    with pytest.raises(cal_read.ReadError):
        cal_read.left_residual(values[:8], 0, 8, STEP_A)


@pytest.mark.parametrize("left, sign", [(0.75, 1), (-0.75, -1), (0.25, 1), (-1.25, -1)])
def test_left_in_band_passes(left, sign):
    cal_read.check_left(left, sign)


@pytest.mark.parametrize("left, sign", [(0.2, 1), (1.3, 1), (-0.1, -1), (0.75, -1), (-0.75, 1), (0.0, 1)])
def test_left_out_of_band_or_sign_fails(left, sign):
    with pytest.raises(cal_read.ReadError):
        cal_read.check_left(left, sign)
