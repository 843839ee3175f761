"""INT1 charge read on the ideal recurrence"""

import numpy as np
import pytest

import charge_read
import hz_fit

RELEASE = 2
FRAMES = 18
FIRST = RELEASE + 1


def channel_run(channel, x, q1=0.0, q2=0.0, even=0.0):
    """V1 and VO of one channel's recurrence for a constant input from the release on."""
    _, k1, k2, k3, k4 = hz_fit.CHANNELS[channel]
    v1 = state = vo = 0.0
    v1_samples, vo_samples = [], []
    for n in range(FRAMES):
        if n >= RELEASE:
            v1 = v1 - k3 * vo + q1
            state = (state + k2 * v1 + k1 * x + q2) / (1 + k4)
            vo = state + even * state ** 2
        v1_samples.append(v1)
        vo_samples.append(vo)
    return np.array(v1_samples), np.array(vo_samples)


def read(channel, q1=0.0, q2=0.0, even=0.0):
    v1_rise, vo_rise = channel_run(channel, 0.5, q1, q2, even)
    v1_fall, vo_fall = channel_run(channel, -0.5, q1, q2, even)
    k3, _ = charge_read.fit_k3(v1_rise - v1_fall, vo_rise - vo_fall, FIRST)
    charge, spread = charge_read.int1_charge((v1_rise + v1_fall) / 2, (vo_rise + vo_fall) / 2, k3, FIRST)
    return k3, charge, spread, (vo_rise + vo_fall) / 2, (vo_rise - vo_fall) / 2


@pytest.mark.parametrize("channel", "abcd")
def test_int1_charge_alone_is_read_exactly(channel):
    k3_nominal = hz_fit.CHANNELS[channel][3]
    k3, charge, spread, _, _ = read(channel, q1=k3_nominal * 1e-3)
    assert k3 == pytest.approx(k3_nominal, rel=1e-9)
    assert charge / (k3 * charge_read.STEP_V) == pytest.approx(1.0, rel=1e-9)
    assert spread < 1e-12


@pytest.mark.parametrize("channel", "abcd")
def test_int2_charge_alone_reads_as_no_int1_charge(channel):
    _, charge, _, _, _ = read(channel, q2=32e-6)
    assert abs(charge) < 1e-12


@pytest.mark.parametrize("q1", [20e-6, -45e-6])
def test_even_order_term_is_reported_not_absorbed(q1):
    _, charge, _, common, half = read("a", q1=q1, even=0.02)
    assert charge == pytest.approx(q1, rel=1e-9)
    c1, c0 = hz_fit.nominal("a")[1:]
    assert charge_read.even_order(common, half, c1, c0, FIRST) == pytest.approx(0.02, rel=0.1)


def test_no_even_order_term_reads_near_zero():
    _, _, _, common, half = read("b", q1=30e-6, q2=-10e-6)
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
        charge_read.int1_charge(bad, vo, 0.03, FIRST)
    with pytest.raises(charge_read.ChargeError):
        charge_read.int1_charge(v1[:6], vo[:6], 0.03, FIRST)
    with pytest.raises(charge_read.ChargeError):
        charge_read.fit_k3(np.zeros(18), np.zeros(18), FIRST)
