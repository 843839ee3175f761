"""Reading of the flow's route metrics and corner reports"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)

CORNER = (CASES / "flow_corner_slow.rpt").read_text()
ROUTE = (CASES / "flow_route.json").read_text()


def test_reads_a_corner_report():
    values = flow_run.parse_corner(CORNER, "slow")
    assert values["setup_slack_ns"] == pytest.approx(18.727)
    assert values["hold_slack_ns"] == pytest.approx(0.3064)
    assert values["cells"] == 493
    assert values["max_fanout_violations"] == 0


def test_truncated_corner_report_fails():
    truncated = "\n".join(CORNER.splitlines()[:4]) + "\n"
    with pytest.raises(flow_run.BenchError, match="no end line"):
        flow_run.parse_corner(truncated, "slow")


def test_corner_report_without_a_key_fails():
    text = "".join(line for line in CORNER.splitlines(True) if not line.startswith("hold_slack_ns"))
    with pytest.raises(flow_run.BenchError, match="lacks hold_slack_ns"):
        flow_run.parse_corner(text, "slow")


def test_garbled_slack_fails():
    text = CORNER.replace("setup_slack_ns 18.7270", "setup_slack_ns 18.7#70")
    with pytest.raises(flow_run.BenchError, match="not a number"):
        flow_run.parse_corner(text, "slow")


def test_unknown_line_fails():
    text = CORNER.replace("cells 493", "cells 493 placed")
    with pytest.raises(flow_run.BenchError, match="not understood"):
        flow_run.parse_corner(text, "slow")


def test_repeated_key_fails():
    text = CORNER.replace("end", "cells 12\nend")
    with pytest.raises(flow_run.BenchError, match="a second time"):
        flow_run.parse_corner(text, "slow")


def test_untimed_corner_fails():
    text = CORNER.replace("hold_slack_ns 0.3064", "hold_slack_ns 1000000000000000019884624838656.0000")
    with pytest.raises(flow_run.BenchError, match="no path was timed"):
        flow_run.parse_corner(text, "slow")


def test_report_of_another_corner_fails():
    with pytest.raises(flow_run.BenchError, match="of corner slow"):
        flow_run.parse_corner(CORNER, "fast")


def test_reads_the_router_count():
    assert flow_run.parse_route(ROUTE) == 0


def test_truncated_route_metrics_fail():
    with pytest.raises(flow_run.BenchError, match="not JSON"):
        flow_run.parse_route(ROUTE[: len(ROUTE) // 2])


def test_route_metrics_without_the_count_fail():
    metrics = json.loads(ROUTE)
    del metrics[flow_run.ROUTE_KEY]
    with pytest.raises(flow_run.BenchError, match="lack"):
        flow_run.parse_route(json.dumps(metrics))


def test_garbled_route_count_fails():
    metrics = json.loads(ROUTE)
    metrics[flow_run.ROUTE_KEY] = "0?"
    with pytest.raises(flow_run.BenchError, match="not a count"):
        flow_run.parse_route(json.dumps(metrics))
