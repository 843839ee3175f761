"""Coherent tone measurements"""

import math
from fractions import Fraction

import numpy as np

MINIMUM_SAMPLES = 64
WHOLE_TOLERANCE = 1e-9
LENGTH_BOUND = 1 << 20


class SpectrumError(ValueError):
    pass


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise SpectrumError(f"{name} must be positive and finite, not {value!r}")
    return value


def _record(samples, expected=None):
    """The samples as a float vector, refused if garbled, short or truncated."""
    try:
        record = np.asarray(samples)
    except ValueError as error:
        raise SpectrumError(f"garbled record: {error}") from None
    if record.dtype.kind not in "iuf":
        raise SpectrumError(f"garbled record: holds {record.dtype} values, not real numbers")
    if record.ndim != 1:
        raise SpectrumError(f"record must be one-dimensional, not of shape {record.shape}")
    record = record.astype(float)
    if expected is not None:
        if isinstance(expected, bool) or not isinstance(expected, (int, np.integer)) or expected <= 0:
            raise SpectrumError(f"expected length must be a positive whole number, not {expected!r}")
        if record.size < expected:
            raise SpectrumError(f"truncated record: {record.size} samples, {expected} expected")
        if record.size > expected:
            raise SpectrumError(f"record holds {record.size} samples, {expected} expected")
    if record.size < MINIMUM_SAMPLES:
        raise SpectrumError(f"record holds {record.size} samples, at least {MINIMUM_SAMPLES} needed")
    bad = np.flatnonzero(~np.isfinite(record))
    if bad.size:
        raise SpectrumError(f"record holds {bad.size} non-finite samples, the first at index {bad[0]}")
    return record


def _bin(record, fs, frequency):
    """DFT bin of a frequency that the record holds a whole number of periods of."""
    cycles = frequency * record.size / fs
    whole = round(cycles)
    if abs(cycles - whole) > WHOLE_TOLERANCE:
        raise SpectrumError(f"{record.size} samples at {fs:g} Hz hold {cycles:.9g} periods of {frequency:g} Hz, "
                            "not a whole number")
    return whole % record.size


def _amplitude(record, index):
    """Complex peak amplitude in one bin, the cosine's phase in its argument."""
    n = np.arange(record.size)
    value = np.dot(record, np.exp(-2j * np.pi * index * n / record.size))
    if index == 0 or 2 * index == record.size:
        return value / record.size
    return 2 * value / record.size


def tone(samples, fs, frequency, expected=None):
    """Complex amplitude of a tone by a coherent single-bin DFT."""
    fs = _positive(fs, "sample rate")
    frequency = _positive(frequency, "frequency")
    if frequency >= fs / 2:
        raise SpectrumError(f"{frequency:g} Hz is not below half the sample rate of {fs:g} Hz")
    record = _record(samples, expected)
    return complex(_amplitude(record, _bin(record, fs, frequency)))


def crosstalk_db(victim, aggressor, fs, frequency, expected):
    """Victim's tone at the aggressor's frequency relative to the aggressor's, in dB."""
    leak = abs(tone(victim, fs, frequency, expected))
    drive = abs(tone(aggressor, fs, frequency, expected))

    # Refuse an aggressor that carries nothing at its frequency
    scale = float(np.max(np.abs(np.asarray(aggressor, dtype=float))))
    if drive == 0 or drive <= 1e-12 * scale:
        raise SpectrumError(f"aggressor carries no tone at {frequency:g} Hz")
    if leak == 0:
        return -math.inf
    return 20 * math.log10(leak / drive)


def folded_bin(index, length):
    """Bin in the first Nyquist zone that a bin aliases to."""
    index %= length
    return min(index, length - index)


def thd_db(samples, fs, frequency, harmonics=5, expected=None):
    """Power of harmonics 2 up to the given order relative to the fundamental, in dB."""
    fs = _positive(fs, "sample rate")
    frequency = _positive(frequency, "frequency")
    if frequency >= fs / 2:
        raise SpectrumError(f"{frequency:g} Hz is not below half the sample rate of {fs:g} Hz")
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise SpectrumError(f"highest harmonic must be a whole number of at least 2, not {harmonics!r}")
    record = _record(samples, expected)
    fundamental = _bin(record, fs, frequency)
    size = record.size

    # Fold each harmonic into the first Nyquist zone
    bins, clashes = set(), []
    for order in range(2, harmonics + 1):
        index = folded_bin(order * fundamental, size)
        alias = f"harmonic {order} ({order * frequency:g} Hz)"
        if index == 0:
            clashes.append(f"{alias} folds onto DC")
        elif index == fundamental:
            clashes.append(f"{alias} folds onto the fundamental")
        elif 2 * index == size:
            # A bin at half the sample rate shows only the cosine part of its tone
            clashes.append(f"{alias} folds onto half the sample rate, where its power cannot be read")
        else:
            bins.add(index)
    if clashes:
        raise SpectrumError(f"at {fs:g} Hz sampling " + "; ".join(clashes))

    # Sum the harmonic powers
    carrier = abs(_amplitude(record, fundamental)) ** 2
    if carrier == 0:
        raise SpectrumError(f"record holds no fundamental at {frequency:g} Hz")
    # Harmonics that fold onto one bin add there as phasors, so the bin counts once
    power = sum(abs(_amplitude(record, index)) ** 2 for index in bins)
    if power == 0:
        return -math.inf
    return 10 * math.log10(power / carrier)


def coherent_length(fs, frequencies, at_least=MINIMUM_SAMPLES, bound=LENGTH_BOUND):
    """Shortest record length of at least at_least that holds whole periods of every frequency."""
    fs = _positive(fs, "sample rate")
    frequencies = [_positive(f, "frequency") for f in frequencies]
    if not frequencies:
        raise SpectrumError("no frequencies given")
    if isinstance(at_least, bool) or not isinstance(at_least, (int, np.integer)) or at_least < 1:
        raise SpectrumError(f"shortest length must be a positive whole number, not {at_least!r}")

    # Take the least common multiple of each tone's periods in samples
    listed = ", ".join(f"{f:g}" for f in frequencies)
    step = 1
    for f in frequencies:
        ratio = (Fraction(f) / Fraction(fs)).limit_denominator(bound)
        step = step * ratio.denominator // math.gcd(step, ratio.denominator)
        if step > bound:
            raise SpectrumError(f"no record length up to {bound} holds whole periods of {listed} Hz")
    length = -(-at_least // step) * step
    if length > bound:
        raise SpectrumError(f"shortest coherent length {length} exceeds the bound of {bound}")

    # Check the result against the tolerance that tone() applies
    for f in frequencies:
        cycles = f * length / fs
        if abs(cycles - round(cycles)) > WHOLE_TOLERANCE:
            raise SpectrumError(f"no record length up to {bound} holds whole periods of {f:g} Hz")
    return length
