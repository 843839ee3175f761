"""Settling figure of the integrator core bench"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import core_post  # noqa: E402

EDGE = 1.5e-6


def record(tau, step=1.0, stop=4.6e-6, ring=0.0):
    """A control edge at 1.5 us and a first-order step behind it, sampled every 2 ns."""
    time = np.arange(0.0, stop, 2e-9)
    after = np.clip(time - EDGE, 0.0, None)
    out = 1.5 + step * (1.0 - np.exp(-after / tau)) * (time > EDGE)
    out += ring * np.exp(-after / tau) * np.sin(2 * math.pi * after / 100e-9) * (time > EDGE)
    edge = np.where(time < EDGE - 1e-9, 0.0, np.where(time > EDGE + 1e-9, 3.3, 1.65))
    return time, out, edge


def test_known_exponential():
    print("core settle: 100 ns exponential, 1 mV band")
    figures = core_post.settle(*record(100e-9))
    assert figures["settle_us"] == pytest.approx(0.1 * math.log(1000), abs=0.002)
    assert figures["err_1us_mv"] == pytest.approx(1e3 * math.exp(-10), rel=0.01)
    assert figures["step_v"] == pytest.approx(1.0, abs=1e-4)


def test_slow_step_reports_over_one_microsecond():
    print("core settle: 300 ns exponential must miss 1 us")
    figures = core_post.settle(*record(300e-9))
    # The final value is read 3 us after the edge, still exp(-10) short of the asymptote
    assert figures["settle_us"] == pytest.approx(0.3 * -math.log(1e-3 + math.exp(-10)), abs=0.002)
    assert figures["settle_us"] > 1.0
    assert figures["err_1us_mv"] > 1.0


def test_ringing_counts_its_last_exit():
    print("core settle: ringing step, last exit from the band")
    plain = core_post.settle(*record(100e-9))
    ringing = core_post.settle(*record(100e-9, ring=0.5))
    assert ringing["settle_us"] > plain["settle_us"]


def test_error_at_one_microsecond_is_read_from_the_edge():
    print("core settle: a step 0.2 us behind its edge reads exp(-8) at 1 us")
    time, _, edge = record(100e-9)
    late = 1.5 + (1.0 - np.exp(-np.clip(time - EDGE - 0.2e-6, 0.0, None) / 100e-9))
    figures = core_post.settle(time, late, edge)
    assert figures["err_1us_mv"] == pytest.approx(1e3 * (math.exp(-8) - math.exp(-28)), rel=0.01)
    assert figures["settle_us"] == pytest.approx(0.2 + 0.1 * math.log(1000), abs=0.002)


@pytest.mark.parametrize("step", [0.98, 1.02, -1.0, 0.5])
def test_step_outside_one_percent_fails(step):
    print(f"core settle: a {step} V step must fail")
    with pytest.raises(core_post.SettleError, match="step"):
        core_post.settle(*record(100e-9, step=step))


def test_step_inside_one_percent_passes():
    for step in (0.995, 1.005):
        assert core_post.settle(*record(100e-9, step=step))["step_v"] == pytest.approx(step, abs=1e-4)


def test_truncated_record_fails():
    print("core settle: a record cut 1 us after the edge must fail")
    time, out, edge = record(100e-9)
    keep = time < EDGE + 1e-6
    with pytest.raises(core_post.SettleError, match="hold"):
        core_post.settle(time[keep], out[keep], edge[keep])


def test_garbled_record_fails():
    print("core settle: a record with a value that is not a number must fail")
    time, out, edge = record(100e-9)
    out[800] = float("nan")
    with pytest.raises(core_post.SettleError, match="not numbers"):
        core_post.settle(time, out, edge)


def test_missing_edge_fails():
    time, out, _ = record(100e-9)
    with pytest.raises(core_post.SettleError, match="edge"):
        core_post.settle(time, out, np.zeros_like(time))


def test_garbled_file_fails(tmp_path, monkeypatch):
    print("core settle: a garbled waveform file must stop the post script")
    (tmp_path / "core_waves.txt").write_text("0 1.5 0 0\n1e-9 1.5 garbage 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        core_post.main()
    assert stop.value.code == 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        core_post.main()
    assert stop.value.code == 1


def test_file_round_trip(tmp_path, monkeypatch, capsys):
    print("core settle: the post script reads an ngspice wrdata file")
    time, out, edge = record(100e-9)
    np.savetxt(tmp_path / "core_waves.txt", np.column_stack([time, out, time, edge]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    core_post.main()
    printed = capsys.readouterr().out
    value = float(printed.split("settle_us = ")[1].split()[0])
    assert value == pytest.approx(0.1 * math.log(1000), abs=0.002)
