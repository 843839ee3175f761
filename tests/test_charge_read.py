"""INT1 charge read on the ideal recurrence"""

import numpy as np
import pytest

import charge_read
import hz_fit

RELEASE = 2
FRAMES = 18
FIRST = RELEASE + 1


def channel_run(channel, x, q1=0.0, q2=0.0, even=0.0, beta=0.0):
    """V1 and VO of one channel's recurrence for a constant input from the release on.

    even puts a square term into the output stage, beta one into INT1's charge with the level
    that C3 held.
    """
    _, k1, k2, k3, k4 = hz_fit.CHANNELS[channel]
    v1 = state = vo = 0.0
    v1_samples, vo_samples = [], []
    for n in range(FRAMES):
        if n >= RELEASE:
            v1 = v1 - k3 * vo + q1 + beta * vo ** 2
            state = (state + k2 * v1 + k1 * x + q2) / (1 + k4)
            vo = state + even * state ** 2
        v1_samples.append(v1)
        vo_samples.append(vo)
    return np.array(v1_samples), np.array(vo_samples)


def read(channel, q1=0.0, q2=0.0, even=0.0, beta=0.0):
    v1_rise, vo_rise = channel_run(channel, 0.5, q1, q2, even, beta)
    v1_fall, vo_fall = channel_run(channel, -0.5, q1, q2, even, beta)
    k3, _ = charge_read.fit_k3(v1_rise - v1_fall, vo_rise - vo_fall, FIRST)
    half = (vo_rise - vo_fall) / 2
    charge, slope, spread = charge_read.int1_charge((v1_rise + v1_fall) / 2, (vo_rise + vo_fall) / 2, k3, FIRST, half)
    return k3, charge, spread, (vo_rise + vo_fall) / 2, half, slope


@pytest.mark.parametrize("channel", "abcd")
def test_int1_charge_alone_is_read_exactly(channel):
    k3_nominal = hz_fit.CHANNELS[channel][3]
    k3, charge, spread, _, _, _ = read(channel, q1=k3_nominal * 1e-3)
    assert k3 == pytest.approx(k3_nominal, rel=1e-9)
    assert charge / (k3 * charge_read.STEP_V) == pytest.approx(1.0, rel=1e-9)
    assert spread < 1e-12


@pytest.mark.parametrize("channel", "abcd")
def test_int2_charge_alone_reads_as_no_int1_charge(channel):
    _, charge, _, _, _, _ = read(channel, q2=32e-6)
    assert abs(charge) < 1e-12


@pytest.mark.parametrize("q1", [20e-6, -45e-6])
def test_even_order_term_is_reported_not_absorbed(q1):
    _, charge, _, common, half, _ = read("a", q1=q1, even=0.02)
    assert charge == pytest.approx(q1, rel=1e-9)
    c1, c0 = hz_fit.nominal("a")[1:]
    assert charge_read.even_order(common, half, c1, c0, FIRST) == pytest.approx(0.02, rel=0.1)


@pytest.mark.parametrize("channel", "ad")
def test_charge_that_moves_with_the_held_level_is_fitted_apart(channel):
    _, charge, spread, _, _, slope = read(channel, q1=-100e-6, beta=-300e-6)
    assert charge == pytest.approx(-100e-6, abs=0.5e-6)
    assert slope == pytest.approx(-300e-6, rel=0.02)
    assert spread < 0.5e-6


def test_no_even_order_term_reads_near_zero():
    _, _, _, common, half, _ = read("b", q1=30e-6, q2=-10e-6)
    c1, c0 = hz_fit.nominal("b")[1:]
    assert abs(charge_read.even_order(common, half, c1, c0, FIRST)) < 1e-3


@pytest.mark.parametrize("shift", [1, -1])
def test_vo_of_another_frame_fails(shift):
    v1_rise, vo_rise = channel_run("d", 0.5, q1=269e-6)
    v1_fall, vo_fall = channel_run("d", -0.5, q1=269e-6)
    with pytest.raises(charge_read.ChargeError, match="paired"):
        charge_read.fit_k3(v1_rise - v1_fall, np.roll(vo_rise - vo_fall, shift), FIRST)


def test_samples_out_of_order_fail():
    p1 = np.arange(18) * 8e-6 + 1e-6
    charge_read.check_order(p1, p1 + 2e-6)
    with pytest.raises(charge_read.ChargeError):
        charge_read.check_order(p1, p1 - 2e-6)
    with pytest.raises(charge_read.ChargeError):
        charge_read.check_order(p1, p1 + 9e-6)
    with pytest.raises(charge_read.ChargeError):
        charge_read.check_order(p1, p1[:-1] + 2e-6)


def test_garbled_or_short_records_fail():
    v1, vo = channel_run("a", 0.5, q1=1e-5)
    bad = v1.copy()
    bad[5] = np.nan
    with pytest.raises(charge_read.ChargeError):
        charge_read.int1_charge(bad, vo, 0.03, FIRST, vo)
    with pytest.raises(charge_read.ChargeError):
        charge_read.int1_charge(v1[:6], vo[:6], 0.03, FIRST, vo[:6])
    with pytest.raises(charge_read.ChargeError):
        charge_read.int1_charge(v1, vo, 0.03, FIRST, np.zeros_like(vo))
    with pytest.raises(charge_read.ChargeError):
        charge_read.fit_k3(np.zeros(18), np.zeros(18), FIRST)
