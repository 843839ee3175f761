"""Reading of the logic reset test's output"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic

GOOD = """scenario power-up, then calibration and normal operation: 13311 clock edges checked, 0 unknown output bits, cal_done 1
scenario reset during calibration: 18430 clock edges checked, 2 unknown output bits, cal_done 1
scenario reset in normal operation: 14847 clock edges checked, 0 unknown output bits, cal_done 1
unknown_outputs = 2
/work/main/benches/logic_reset.sv:105: $finish called at 1456343750 (1ps)
"""


def test_reads_every_scenario_and_the_count():
    scenarios, unknown = logic.parse(GOOD)
    assert unknown == 2
    assert [int(m["edges"]) for m in scenarios] == [13311, 18430, 14847]


def test_garbled_line_fails():
    text = GOOD.replace("scenario reset during calibration: 18430", "scenario reset during calibration: 18#30")
    with pytest.raises(logic.BenchError, match="not understood"):
        logic.parse(text)


def test_truncated_output_fails():
    truncated = "\n".join(GOOD.splitlines()[:2]) + "\n"
    with pytest.raises(logic.BenchError, match="2 scenario lines"):
        logic.parse(truncated)


def test_missing_summary_fails():
    text = "\n".join(line for line in GOOD.splitlines() if not line.startswith("unknown_outputs"))
    with pytest.raises(logic.BenchError, match="no unknown_outputs line"):
        logic.parse(text)


def test_scenario_without_checked_edges_fails():
    text = GOOD.replace("18430 clock edges", "0 clock edges")
    with pytest.raises(logic.BenchError, match="checked no clock edge"):
        logic.parse(text)


def test_second_summary_fails():
    with pytest.raises(logic.BenchError, match="second summary"):
        logic.parse(GOOD + "unknown_outputs = 0\n")
