"""Crosstalk and THD measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import spectrum

FS = 125e3
LENGTH = spectrum.coherent_length(FS, [1e3, 1.5e3], at_least=1000)


def wave(amplitude, frequency, phase=0.0, length=LENGTH):
    n = np.arange(length)
    return amplitude * np.cos(2 * np.pi * frequency * n / FS + phase)


def channels(leak_db):
    """Channel A at 2 Vpp and 1 kHz; channel B at 1.5 kHz with A leaking into it."""
    aggressor = wave(1.0, 1e3, 0.3) + 1.5
    victim = wave(0.8, 1.5e3, 1.1) + wave(10 ** (leak_db / 20), 1e3, 2.0) + 1.5
    return victim, aggressor


def test_coherent_lengths():
    print("coherent record lengths at 125 kHz")
    assert spectrum.coherent_length(FS, [1e3, 1.5e3], at_least=64) == 250
    assert spectrum.coherent_length(FS, [1e3, 1.5e3], at_least=251) == 500
    assert LENGTH == 1000
    assert spectrum.coherent_length(FS, [1e3, 3.5e3, 6e3], at_least=100) == 250


def test_no_coherent_length_below_the_bound():
    print("frequency without a coherent length")
    with pytest.raises(spectrum.SpectrumError, match="bound|no record length"):
        spectrum.coherent_length(FS, [1e3, 1000.123456789], at_least=64, bound=10000)


@pytest.mark.parametrize("leak_db", [-40.0, -80.0])
def test_leak_is_read(leak_db):
    victim, aggressor = channels(leak_db)
    measured = spectrum.crosstalk_db(victim, aggressor, FS, 1e3, LENGTH)
    print(f"leak of {leak_db:.0f} dB read as {measured:.4f} dB")
    assert measured == pytest.approx(leak_db, abs=0.1)


def test_swapping_channels_flips_the_sign():
    small = wave(0.3, 1e3, 0.7) + wave(0.5, 1.5e3)
    large = wave(0.9, 1e3, -1.2)
    forward = spectrum.crosstalk_db(small, large, FS, 1e3, LENGTH)
    backward = spectrum.crosstalk_db(large, small, FS, 1e3, LENGTH)
    print(f"unequal amplitudes: {forward:.4f} dB one way, {backward:.4f} dB the other")
    assert forward == pytest.approx(20 * math.log10(0.3 / 0.9), abs=1e-6)
    assert backward == pytest.approx(-forward, abs=1e-9)


def test_tone_amplitude_and_phase():
    value = spectrum.tone(wave(0.7, 1.5e3, 0.4), FS, 1.5e3, expected=LENGTH)
    print(f"tone read as {abs(value):.6f} at {math.degrees(np.angle(value)):.3f} deg")
    assert abs(value) == pytest.approx(0.7, rel=1e-9)
    assert np.angle(value) == pytest.approx(0.4, abs=1e-9)


def test_truncated_record_fails():
    print("record one sample short")
    victim, aggressor = channels(-40.0)
    with pytest.raises(spectrum.SpectrumError, match="truncated"):
        spectrum.crosstalk_db(victim[:-1], aggressor, FS, 1e3, LENGTH)
    with pytest.raises(spectrum.SpectrumError, match="truncated"):
        spectrum.crosstalk_db(victim, aggressor[:-1], FS, 1e3, LENGTH)


def test_partial_period_fails():
    print("record of 260 samples, 2.08 periods of 1 kHz")
    victim, aggressor = channels(-40.0)
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.crosstalk_db(victim[:260], aggressor[:260], FS, 1e3, 260)
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.tone(wave(1.0, 1e3, length=260), FS, 1e3)


def test_short_record_fails():
    print("record of 50 samples")
    with pytest.raises(spectrum.SpectrumError, match="at least 64"):
        spectrum.tone(wave(1.0, 5e3, length=50), FS, 5e3)


@pytest.mark.parametrize("garble", ["string", "none", "nan", "infinity", "two_dimensional", "complex"])
def test_garbled_record_fails(garble):
    print(f"garbled record: {garble}")
    samples = list(wave(1.0, 1e3))
    if garble == "string":
        samples[10] = "0.25"
    elif garble == "none":
        samples[10] = None
    elif garble == "nan":
        samples[10] = float("nan")
    elif garble == "infinity":
        samples[10] = float("inf")
    elif garble == "two_dimensional":
        samples = np.reshape(samples, (2, LENGTH // 2))
    else:
        samples[10] = 0.25 + 1e-3j
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone(samples, FS, 1e3, expected=LENGTH)


def test_zero_aggressor_fails():
    print("aggressor without a tone")
    victim, _ = channels(-40.0)
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.crosstalk_db(victim, np.zeros(LENGTH), FS, 1e3, LENGTH)
    with pytest.raises(spectrum.SpectrumError, match="no tone"):
        spectrum.crosstalk_db(victim, wave(1.0, 1.5e3) + 1.5, FS, 1e3, LENGTH)


def test_thd_of_known_harmonics():
    second, third = 10 ** (-50 / 20), 10 ** (-56 / 20)
    samples = wave(1.0, 1e3, 0.2) + wave(second, 2e3, 1.0) + wave(third, 3e3, -2.1) + 1.5
    expected = 10 * math.log10(second ** 2 + third ** 2)
    measured = spectrum.thd_db(samples, FS, 1e3, expected=LENGTH)
    print(f"THD with -50 dB 2nd and -56 dB 3rd: {measured:.4f} dB, expected {expected:.4f} dB")
    assert measured == pytest.approx(expected, abs=0.05)


def test_missing_harmonics_give_very_low_thd():
    measured = spectrum.thd_db(wave(1.0, 1e3, 0.5) + 1.5, FS, 1e3)
    print(f"THD of a pure tone: {measured:.1f} dB")
    assert measured < -200


def test_folded_harmonic_is_read_in_its_bin():
    # At 21 kHz the 4th harmonic, 84 kHz, folds to 41 kHz and the 5th, 105 kHz, to 20 kHz
    fundamental = 21e3
    length = spectrum.coherent_length(FS, [fundamental], at_least=1000)
    fourth = 1e-3
    samples = wave(1.0, fundamental, length=length) + wave(fourth, 4 * fundamental, 0.3, length=length)
    measured = spectrum.thd_db(samples, FS, fundamental)
    print(f"THD with a folded 4th harmonic of -60 dB: {measured:.4f} dB")
    assert measured == pytest.approx(-60.0, abs=0.05)


def test_harmonic_on_the_fundamental_or_dc_fails():
    print("harmonics of 25 kHz folding onto the fundamental and onto DC")
    samples = wave(1.0, 25e3, length=250)
    with pytest.raises(spectrum.SpectrumError, match="harmonic 4 .* onto the fundamental") as caught:
        spectrum.thd_db(samples, FS, 25e3, harmonics=5)
    assert "harmonic 5 (125000 Hz) folds onto DC" in str(caught.value)
    with pytest.raises(spectrum.SpectrumError, match="onto the fundamental"):
        spectrum.thd_db(samples, FS, 25e3, harmonics=4)


def test_thd_without_fundamental_fails():
    print("THD of a record without its fundamental")
    with pytest.raises(spectrum.SpectrumError, match="no fundamental"):
        spectrum.thd_db(np.zeros(LENGTH), FS, 1e3)
