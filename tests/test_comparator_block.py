"""Parsing of the comparator block runs"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

import wholechip

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import comparator_block as cb

CASES = Path(__file__).resolve().parent / "cases"
NOISE_LOG = (CASES / "comparator_noise.log").read_text()
GAIN = 1800.0
OFFSET = 10e-6
VDDD = 1.2


def transient(path, stop=cb.STOP, wrong_decision=False):
    """A wrdata file of ideal reads: V1 moves by one step, the latch input is GAIN x (move + OFFSET)."""
    time = np.append(np.arange(0.0, stop, 1e-9), stop)
    v1 = np.zeros_like(time)
    latch_input = np.zeros_like(time)
    cmp = np.zeros_like(time)
    for frame in cb.AUTO_ZERO_FRAMES:
        begin = cb.START + frame * cb.FRAME
        v1[(time >= begin) & (time < begin + 2e-6)] = cb.BASE_V1
    for frame, move in cb.READS:
        begin = cb.START + frame * cb.FRAME
        slot = (time >= begin) & (time < begin + 2e-6)
        v1[slot] = cb.BASE_V1 + move
        fire = begin + 13 * cb.CLOCK
        latch_input[slot & (time < fire)] = GAIN * (move + OFFSET)
        decided = (move + OFFSET > 0) != wrong_decision
        cmp[slot & (time > fire + 10e-9)] = VDDD if decided else 0.0
    vag = np.full_like(time, 1.5)
    waves = [v1 + vag, vag, vag + latch_input / 2, vag - latch_input / 2, cmp]
    np.savetxt(path, np.column_stack([column for wave in waves for column in (time, wave)]))


def test_clean_log_passes():
    print("clean noise log")
    cb.check_log(0, NOISE_LOG, "comparator_noise.log")


@pytest.mark.parametrize("fault", ["Transient op started", "Error: timestep too small",
                                   "doAnalyses: Timestep too small", "simulation(s) aborted",
                                   "Error on line 12"])
def test_failed_log_fails(fault):
    print(f"log with '{fault}'")
    with pytest.raises(cb.ComparatorError):
        cb.check_log(0, NOISE_LOG + fault + "\n", "comparator_noise.log")


def test_exit_code_fails():
    print("ngspice exit code 1")
    with pytest.raises(cb.ComparatorError, match="exit 1"):
        cb.check_log(1, NOISE_LOG, "comparator_noise.log")


def test_capacitances_and_temperature_are_read():
    plus, minus = cb.capacitances(NOISE_LOG)
    kelvin = cb.temperature(NOISE_LOG) + 273.15
    pair = math.sqrt(cb.BOLTZMANN * kelvin * (1 / plus + 1 / minus))
    print(f"auto-zero pair {plus * 1e12:.4f} pF, {kelvin:.2f} K, kT/C {pair * 1e6:.2f} uV")
    assert plus == minus == pytest.approx(5.0101e-12)
    assert kelvin == pytest.approx(300.15)
    assert pair == pytest.approx(40.67e-6, abs=0.01e-6)


@pytest.mark.parametrize("garble", ["missing", "garbled", "negative", "nan"])
def test_bad_capacitance_fails(garble):
    print(f"capacitance line {garble}")
    line = "@c.xdut.xcmp.xchannel_a.xcap_n.c1[capacitance] = 5.010100e-12"
    replacement = {"missing": "", "garbled": line.replace("5.010100e-12", "5.01x-12"),
                   "negative": line.replace("5.010100e-12", "-5.010100e-12"),
                   "nan": line.replace("5.010100e-12", "nan")}[garble]
    with pytest.raises(cb.ComparatorError, match="xcap_n"):
        cb.capacitances(NOISE_LOG.replace(line, replacement))


def test_missing_or_double_temperature_fails():
    print("noise log without and with two temperatures")
    line = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    with pytest.raises(cb.ComparatorError, match="0 analysis temperatures"):
        cb.temperature(NOISE_LOG.replace(line, ""))
    with pytest.raises(cb.ComparatorError, match="2 analysis temperatures"):
        cb.temperature(NOISE_LOG + line.replace("27.000000", "85.000000", 1) + "\n")


def test_reads_give_gain_and_offset(tmp_path):
    transient(tmp_path / "transient.txt")
    first, second = cb.reads(tmp_path, VDDD)
    gain, offset = cb.refer(first, second)
    print(f"ideal reads: gain {gain:.2f}, offset {offset * 1e6:.3f} uV")
    assert [first["decided"], second["decided"]] == [1, 0]
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert offset == pytest.approx(OFFSET, abs=1e-9)


def test_truncated_transient_fails(tmp_path):
    print("transient that stops before the last read")
    transient(tmp_path / "transient.txt", stop=cb.STOP - 200e-9)
    with pytest.raises(cb.ComparatorError, match="truncated"):
        cb.reads(tmp_path, VDDD)


def test_decision_against_the_latch_input_fails(tmp_path):
    print("latch that decides against its input")
    transient(tmp_path / "transient.txt", wrong_decision=True)
    with pytest.raises(cb.ComparatorError, match="decided"):
        cb.reads(tmp_path, VDDD)


def test_missing_transient_fails(tmp_path):
    print("no transient file")
    with pytest.raises(wholechip.BenchError, match="no data file"):
        cb.reads(tmp_path, VDDD)


@pytest.mark.parametrize("garble", ["text", "short_line", "nan", "columns", "time_order"])
def test_garbled_data_fails(tmp_path, garble):
    print(f"noise data {garble}")
    frequency = np.logspace(3, 10, 141)
    rows = [f"{f:.8e} {1e-6:.8e}" for f in frequency]
    if garble == "text":
        rows[40] = "1.0e+05 overflow"
    elif garble == "short_line":
        rows[-1] = f"{frequency[-1]:.8e}"
    elif garble == "nan":
        rows[40] = f"{frequency[40]:.8e} nan"
    elif garble == "columns":
        rows = [row + " 0.0" for row in rows]
    else:
        rows[40], rows[41] = rows[41], rows[40]
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(wholechip.BenchError):
        wholechip.read_wrdata(path, ["onoise_spectrum"], rising=True)


def test_white_noise_is_counted_twice():
    # Two samples of white noise far wider than the store interval are uncorrelated
    frequency = np.logspace(3, 9, 121)
    density = np.full_like(frequency, 1e-6)
    measured = cb.stored_noise(frequency, density)
    expected = math.sqrt(2 * 1e-12 * (frequency[-1] - frequency[0]))
    print(f"white noise: {measured * 1e3:.3f} mV rms, expected {expected * 1e3:.3f} mV")
    assert measured == pytest.approx(expected, rel=0.01)
