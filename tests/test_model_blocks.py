"""Readings of the model's transient block runs"""

import numpy as np
import pytest

import wholechip as wc
from model import flip_block, plant, residual, settling_block
from tests.test_channel_model import ideal


def write_waves(path, time, columns):
    data = np.column_stack([np.column_stack([time, column]) for column in columns])
    np.savetxt(path, data)


def test_pulse_takes_the_last_whole_one():
    time = np.linspace(0, 10e-6, 10001)
    wave = np.where(((time > 1e-6) & (time < 2e-6)) | ((time > 5e-6) & (time < 6e-6)) | (time > 9.5e-6), 3.3, 0.0)
    start, end = residual.pulse(time, wave, 1.65, 9e-6)
    assert start == pytest.approx(5e-6, abs=2e-9) and end == pytest.approx(6e-6, abs=2e-9)
    with pytest.raises(residual.ResidualError):
        residual.pulse(time, wave, 1.65, 1.5e-6)


def test_across_reads_the_change_over_a_pulse():
    time = np.linspace(0, 4e-6, 4001)
    waves = {"int1_xa": np.full(time.size, 1.5), "int1_ya": 1.5 + np.where(time > 2e-6, -100e-6, 0.0)}
    assert residual.across(time, waves, "int1", "a", 1.5e-6, 2.5e-6) == pytest.approx(-100e-6)


def test_truncated_residual_record_fails(tmp_path):
    names, _ = residual.signals("blume_int1")
    time = np.linspace(0, 10e-6, 200)
    write_waves(tmp_path / "run.txt", time, [np.zeros(time.size)] * len(names))
    with pytest.raises(residual.ResidualError, match="truncated"):
        residual.read_run(tmp_path / "run.txt", "cal", 3.3)


def test_garbled_residual_record_fails(tmp_path):
    (tmp_path / "run.txt").write_text("0 1.5 0 1.5\n1e-9 garbled 1e-9 1.5\n")
    with pytest.raises(wc.BenchError):
        residual.read_run(tmp_path / "run.txt", "cal", 3.3)


def test_settling_read_of_a_known_record(tmp_path):
    time = np.linspace(0, settling_block.STOP_US * 1e-6, 5001)
    step = np.where(time > settling_block.STEP_AT, 1.0, 0.0)
    carried = np.where(time > settling_block.B_CLOSES + 0.1e-6, 3e-6, 0.0)
    columns = [1.5 + step, np.full(time.size, 1.5), 1.5 + step, np.full(time.size, 1.5), 1.5 + carried]
    write_waves(tmp_path / "settle.txt", time, columns)
    read = settling_block.read(tmp_path / "settle.txt")
    assert read["a_moved"] == pytest.approx(1.0)
    assert read["b_moved"] == pytest.approx(3e-6)
    write_waves(tmp_path / "short.txt", time[:2000], [c[:2000] for c in columns])
    with pytest.raises(settling_block.SettlingError, match="truncated"):
        settling_block.read(tmp_path / "short.txt")


def test_flip_controls_follow_the_slot():
    controls = flip_block.controls(1.2)
    assert controls["reset"].startswith("pwl(0.000n 1.2 ")
    assert controls["p1"].startswith("pwl(0.000n 0 ")
    # Each slot opens P1 at its first clock and P2 at its 17th
    first_p1 = flip_block.START_S + flip_block.CLOCK_S
    assert f"{first_p1 * 1e9:.3f}n 0" in controls["p1"]
    first_p2 = flip_block.START_S + 17 * flip_block.CLOCK_S
    assert f"{first_p2 * 1e9:.3f}n 0" in controls["p2"]
    assert controls["p1"].count("n 1.2") == 2 * flip_block.SLOTS


def test_plant_decides_by_the_ramp_and_needs_its_sample():
    params = ideal(q1={"a": 2e-6, "b": -2e-6, "c": 0.0, "d": 0.0})
    unit = plant.Plant(params, seed=1)
    with pytest.raises(RuntimeError):
        unit.decide(0)
    for channel, expected in ((0, 1), (1, 0)):
        unit.p1(channel, 0, True, False)
        unit.auto_zero(channel)
        for _ in range(8):
            unit.p1(channel, 0, True, False)
        assert unit.decide(channel) == expected


def test_plant_refuses_parameters_without_ramp_noise():
    params = ideal()
    del params["noise1"]["c"]
    with pytest.raises(ValueError, match="no INT1 noise for channel c"):
        plant.Plant(params, seed=1)


def test_plant_draws_each_channels_ramp_noise_in_calibration():
    params = ideal()
    params["noise1"] = {"a": 0.0, "b": 1e-8, "c": 0.0, "d": 0.0}
    unit = plant.Plant(params, seed=5)
    for _ in range(200):
        unit.p1(0, 0, True, False)
        unit.p1(1, 0, True, False)
    assert unit.model.v1["a"] == 0.0
    # Two hundred draws of 100 uV rms wander about 1.4 mV
    assert 1e-5 < abs(unit.model.v1["b"]) < 1e-2
