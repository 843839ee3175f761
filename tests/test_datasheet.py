"""Input checks of the datasheet script"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet

CASES = ROOT / "tests" / "cases" / "datasheet"


def test_missing_folder():
    print("run folder that does not exist")
    with pytest.raises(datasheet.DatasheetError, match="no run folder"):
        datasheet.read_report(CASES / "nokit_run")


def test_missing_report():
    print("run folder without report.json")
    with pytest.raises(datasheet.DatasheetError, match="missing report"):
        datasheet.read_report(CASES / "no_report")


def test_truncated_report():
    print("report.json cut in the middle")
    with pytest.raises(datasheet.DatasheetError, match="truncated or garbled"):
        datasheet.read_report(CASES / "garbled_report")


def test_figure_missing_from_report():
    print("report.json without the noise figure")
    with pytest.raises(datasheet.DatasheetError, match="no figure for row noise"):
        datasheet.read_report(CASES / "missing_figure")


def test_truncated_log():
    print("model log cut before its figures")
    with pytest.raises(datasheet.DatasheetError, match="truncated: no line for crosstalk_db, noise_uv"):
        datasheet.log_figures(CASES / "truncated_log" / "command.log", ["offset_after_a_mv", "crosstalk_db", "noise_uv"])
    with pytest.raises(datasheet.DatasheetError, match="prints 'noise_uv = number'"):
        datasheet.figure_in_logs(CASES / "truncated_log", "noise_uv", 3.9446)


def test_log_value_held_to_report():
    print("log figure against a different report figure")
    datasheet.figure_in_logs(CASES / "truncated_log", "offset_after_a_mv", 0.0823)
    with pytest.raises(datasheet.DatasheetError, match="the report 0.1"):
        datasheet.figure_in_logs(CASES / "truncated_log", "offset_after_a_mv", 0.1)


def test_missing_log():
    print("log that does not exist")
    with pytest.raises(datasheet.DatasheetError, match="missing log"):
        datasheet.log_figures(CASES / "truncated_log" / "nokit.log", ["noise_uv"])


def decisions(answers):
    return [{"channel": ch, "pass": index, "answer": answer}
            for index, row in enumerate(answers) for ch, answer in enumerate(row)]


def test_codes_rebuilt_from_decisions():
    print("search rules against the codes of a recorded calibration")
    case = json.loads((CASES / "decisions_tt.json").read_text())
    history = datasheet.codes_by_pass(decisions(case["answers"]), case["codes"])
    assert [kept for _, kept in history[0]] == [0, 0, 0, 2, 19]
    assert [tried for tried, _ in history[0]] == [0, 8, 4, 2, 3]
    assert datasheet.signed_steps(19) == 3.5

    # A rising first ramp gives a negative code, and bits that keep that sign stay
    answers = [[1, 0, 0, 0], [1, 1, 1, 1], [0, 1, 1, 1], [0, 1, 1, 1], [1, 1, 1, 1]]
    history = datasheet.codes_by_pass(decisions(answers), [57, 16, 16, 16])
    assert history[0][-1][1] == 57
    assert datasheet.signed_steps(57) == -9.5

    with pytest.raises(datasheet.DatasheetError, match="the run recorded 18"):
        datasheet.codes_by_pass(decisions(case["answers"]), [19, 18, 16, 16])
    with pytest.raises(datasheet.DatasheetError, match="not 5"):
        datasheet.codes_by_pass(decisions(case["answers"][:4]), case["codes"])


def test_command_line_stops_on_missing_report(tmp_path):
    print("command line on a folder without report.json")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "datasheet.py"), str(CASES / "no_report"),
                             "--commit", "0000000", "--out", str(tmp_path / "datasheet.md")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "datasheet: error: missing report" in result.stderr
    assert not (tmp_path / "datasheet.md").exists()
