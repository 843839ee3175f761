"""Calibration search of rtl/blume_logic.sv in Icarus against the ideal plant of tests/cases"""

import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from model.cosim import CosimError, read_results, run_calibration  # noqa: E402
from cosim_plant import trim_steps  # noqa: E402

IDEAL = "tests.cases.cosim_plant:IdealPlant"
FRAME_US = 8.0
CLOCK_US = 0.0625
# The runner releases rst_n at a falling clock edge, half a clock before the first rising edge;
# the frame counter leaves reset at 0, so the RTL's 2 sync frames, 5 passes of 9 frames and the
# clearing frame end 48 frames after that edge, where cal_done is registered high
CAL_FRAMES = 2 + 5 * 9 + 1
RELEASE_DELAY_US = CLOCK_US / 2


def calibrate(tmp_path, args, factory=IDEAL, **kwargs):
    path = tmp_path / "plant_args.json"
    path.write_text(json.dumps(args))
    return run_calibration(factory, path, tmp_path / "work", **kwargs)


def check_decisions(result):
    decisions = result["decisions"]
    assert len(decisions) == 20
    # Every channel's passes in order, the channels in slot order within each pass
    assert [(d["pass"], d["channel"]) for d in decisions] == [(p, c) for p in range(5) for c in range(4)]
    for d in decisions:
        if d["pass"] == 0:
            # The sign bit is the first answer
            assert result["codes"][d["channel"]] >> 5 == d["answer"]


@pytest.mark.parametrize("residuals", [[3.2, -7.6, 0.3, -14.9], [-3.2, 7.6, -0.3, 14.9]])
def test_codes_leave_half_a_step(tmp_path, monkeypatch, residuals):
    # CI runs with an empty HOME
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    result = calibrate(tmp_path, {"residuals": residuals})
    for r, code in zip(residuals, result["codes"]):
        assert abs(r + trim_steps(code)) <= 0.5, (r, code)
        # Every code rounds with the half unit
        assert code >> 4 & 1
    check_decisions(result)
    assert result["frames"] == CAL_FRAMES
    assert result["cal_time_us"] == pytest.approx(CAL_FRAMES * FRAME_US + RELEASE_DELAY_US, abs=1e-9)


def test_residual_past_the_range_takes_the_largest_code(tmp_path):
    result = calibrate(tmp_path, {"residuals": [20.0, -20.0, 15.4, -15.6]})
    assert result["codes"] == [0b111111, 0b011111, 0b111111, 0b011111]
    assert [trim_steps(c) for c in result["codes"]] == [-15.5, 15.5, -15.5, 15.5]
    check_decisions(result)


def test_calibration_past_the_bound_fails(tmp_path):
    with pytest.raises(CosimError, match="cal_done never rose"):
        calibrate(tmp_path, {"residuals": [1, 2, 3, 4]}, timeout_frames=CAL_FRAMES - 1)


@pytest.mark.parametrize("call", ["start", "p1", "auto_zero", "decide"])
def test_plant_exception_fails(tmp_path, call):
    with pytest.raises(CosimError, match=f"the plant failed: RuntimeError: planted failure in {call}"):
        calibrate(tmp_path, {"residuals": [1, 2, 3, 4], "fail_in": call})


def test_unknown_comparator_shows_as_unknown_output(tmp_path):
    with pytest.raises(CosimError, match="unknown logic output"):
        calibrate(tmp_path, {"residuals": [1, 2, 3, 4]}, factory="tests.cases.cosim_plant:UnknownCmpPlant")


def test_missing_results_fail(tmp_path):
    with pytest.raises(CosimError, match="wrote no results file"):
        calibrate(tmp_path, {}, factory="tests.cases.cosim_plant:ExitingPlant")


def test_garbled_results_from_the_simulator_fail(tmp_path):
    with pytest.raises(CosimError, match="garbled"):
        calibrate(tmp_path, {"garbage": '{"status": "ok", "codes": [1, 2'},
                  factory="tests.cases.cosim_plant:ExitingPlant")


GOOD = {"status": "ok", "codes": [51, 23, 48, 30], "cal_time_us": 384.03125, "frames": 48,
        "decisions": [{"channel": 0, "pass": 0, "answer": 1}]}


@pytest.mark.parametrize("text", [
    "", "not json", "[1, 2]", json.dumps({"codes": [1, 2, 3, 4]}),
    json.dumps({**GOOD, "codes": [1, 2, 3]}),
    json.dumps({**GOOD, "codes": [1, 2, 3, 64]}),
    json.dumps({**GOOD, "cal_time_us": "384"}),
    json.dumps({**GOOD, "frames": None}),
    json.dumps({**GOOD, "decisions": [{"channel": 4, "pass": 0, "answer": 1}]}),
    json.dumps({**GOOD, "decisions": [{"channel": 0, "pass": 0, "answer": 2}]}),
    json.dumps({k: v for k, v in GOOD.items() if k != "decisions"}),
])
def test_garbled_results_fail(tmp_path, text):
    path = tmp_path / "results.json"
    path.write_text(text)
    with pytest.raises(CosimError, match="garbled"):
        read_results(path)


def test_good_results_read(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(GOOD))
    assert read_results(path)["codes"] == GOOD["codes"]
    with pytest.raises(CosimError, match="wrote no results file"):
        read_results(tmp_path / "missing.json")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CosimError, match="iverilog is not on PATH"):
        calibrate(tmp_path, {"residuals": [1, 2, 3, 4]})


def test_bad_factory_name_fails(tmp_path):
    with pytest.raises(CosimError, match="module:callable"):
        calibrate(tmp_path, {"residuals": [1, 2, 3, 4]}, factory="tests.cases.cosim_plant.IdealPlant")
