"""Reading and judging of the logic bench's search testbench"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import logic

CONFIG = logic.read_config(logic.CASES)
CASES = logic.expand(CONFIG)

RECORD = {
    "index": 1, "clocks": 6400, "unknown_edges": 0, "first_unknown": None, "done_clock": 6145,
    "done_ps": 384031250, "done_fell": False, "codes": [58, 29, 24, 58], "trim_moved": False,
    "trim_after_load": None, "decisions": [5, 5, 5, 5], "cal_edges": 5760, "rd_edges": 630,
    "latch_edges": 20,
}


def line(record):
    return logic.RECORD_PREFIX + json.dumps(record)


def search_case(residuals, noisy=False):
    noise_v = CONFIG["noise_uv"] * 1e-6 if noisy else 0.0
    steps_v = [s * 1e-6 for s in CONFIG["step_uv"]]
    return {"index": 1, "name": "test", "kind": "search", "residuals": residuals, "noisy": noisy,
            "codes": None, "seed": 1, "params": logic.plant_params(residuals, steps_v, noise_v)}


def failed(checks):
    return [label for label, reason in checks if reason is not None]


# Case list
def test_cases_are_fixed_and_mix_signs():
    again = logic.expand(logic.read_config(logic.CASES))
    assert again == CASES
    for case in CASES:
        if case["kind"] != "skip" and case["name"] in ("spread", "noise", "load"):
            assert min(case["residuals"]) < 0 < max(case["residuals"])


def test_garbled_case_list_fails(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text(logic.CASES.read_text().replace("seed = ", "seed = [", 1))
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.read_config(path)
    with pytest.raises(logic.BenchError, match="missing case list"):
        logic.read_config(tmp_path / "none.toml")


# Records
def test_good_record_reads():
    assert logic.parse_record(line(RECORD)) == RECORD


@pytest.mark.parametrize("text", [
    line(RECORD)[:-12],
    logic.RECORD_PREFIX + "not json",
    line({**RECORD, "codes": [58, 29, 24]}),
    line({**RECORD, "codes": [58, 29, 24, 64]}),
    line({**RECORD, "done_fell": 0}),
    line({**RECORD, "clocks": -1}),
    line({**RECORD, "decisions": [5, 5, 5, True]}),
    line({k: v for k, v in RECORD.items() if k != "rd_edges"}),
    line({**RECORD, "extra": 1}),
    line([RECORD]),
    "logic-cas",
])
def test_garbled_record_fails(text):
    with pytest.raises(logic.BenchError, match="garbled|not a case record"):
        logic.parse_record(text)


def stream(count, *extra):
    lines = ["     0.00ns INFO     cocotb.regression     running logic_testbench.cases (1/1)"]
    lines += [line({**RECORD, "index": n}) for n in range(1, count + 1)]
    return lines + list(extra)


def test_stream_reads_every_record_in_order():
    seen = []
    records = logic.read_stream(stream(3, f"{logic.END_PREFIX}3"), 3, seen.append)
    assert [r["index"] for r in records] == [1, 2, 3] == [r["index"] for r in seen]


@pytest.mark.parametrize("lines, message", [
    (stream(3), "stopped after 3 of 3"),
    (stream(2, f"{logic.END_PREFIX}3"), "after 2 of 3"),
    (stream(3, f"{logic.END_PREFIX}2"), "after 3 of 3"),
    (stream(3, f"{logic.END_PREFIX}3", line({**RECORD, "index": 4})), "after the end line"),
    (stream(3, f"{logic.END_PREFIX}3", f"{logic.END_PREFIX}3"), "end line"),
    (stream(1) + [line({**RECORD, "index": 3})], "record 3 where 2 was due"),
    (stream(1) + [line(RECORD)[:40]], "garbled"),
])
def test_broken_stream_fails(lines, message):
    with pytest.raises(logic.BenchError, match=message):
        logic.read_stream(lines, 3, lambda record: None)


# Judging
def test_best_codes_pass():
    case = search_case([10.34, -13.488, -8.295, 10.449])
    assert failed(logic.judge(case, RECORD, CONFIG)) == []


def test_code_one_short_fails():
    case = search_case([10.34, -13.488, -8.295, 10.449])
    record = {**RECORD, "codes": [57, 29, 24, 58]}
    assert failed(logic.judge(case, record, CONFIG)) == ["channel a code"]


def test_neighbour_passes_only_within_the_noise_band():
    # Channel A's band is 4 x 25 uV / (8 x 31.25 uV), 0.4 step, around the boundary at 7
    record = {**RECORD, "codes": [55, 29, 24, 58]}
    near = [6.8, -13.488, -8.295, 10.449]
    far = [6.5, -13.488, -8.295, 10.449]
    assert failed(logic.judge(search_case(near, noisy=True), record, CONFIG)) == []
    assert failed(logic.judge(search_case(near), record, CONFIG)) == ["channel a code"]
    assert failed(logic.judge(search_case(far, noisy=True), record, CONFIG)) == ["channel a code"]


def test_either_code_passes_on_a_boundary():
    case = search_case([7.0, -13.488, -8.295, 10.449])
    for code in (54, 55):
        assert failed(logic.judge(case, {**RECORD, "codes": [code, 29, 24, 58]}, CONFIG)) == []


def test_code_without_the_half_unit_fails():
    case = search_case([10.0, -13.488, -8.295, 10.449])
    reason = dict(logic.judge(case, {**RECORD, "codes": [42, 29, 24, 58]}, CONFIG))["channel a code"]
    assert "no code of the search" in reason


def test_timing_and_unknown_outputs_fail():
    case = search_case([10.34, -13.488, -8.295, 10.449])
    record = {**RECORD, "done_ps": 384031250 + 62500, "unknown_edges": 2, "first_unknown": "dac at clock edge 9",
              "done_fell": True, "decisions": [5, 5, 4, 5]}
    assert failed(logic.judge(case, record, CONFIG)) == [
        "cal_done time", "cal_done stays high", "outputs known", "five decisions a channel"]
    never = {**RECORD, "done_ps": None, "done_clock": None, "codes": None}
    assert len(failed(logic.judge(case, never, CONFIG))) == 5


def test_skip_path():
    case = {**search_case([0.0] * 4), "kind": "skip", "codes": [63, 0, 21, 42]}
    record = {**RECORD, "done_ps": 16031250, "done_clock": 257, "codes": [63, 0, 21, 42],
              "trim_after_load": [63, 0, 21, 42], "decisions": [0] * 4, "cal_edges": 0, "rd_edges": 0,
              "latch_edges": 0}
    assert failed(logic.judge(case, record, CONFIG)) == []
    searched = {**record, "done_ps": 384031250, "decisions": [5] * 4, "codes": [58, 29, 24, 58]}
    assert failed(logic.judge(case, searched, CONFIG)) == ["codes kept", "cal_done time", "no search"]


def test_the_cases_plant_runs_calibration_frames():
    from model import plant
    steps_v = [1e-3 * k for k in (0.0318, 0.0591, 0.154, 0.2694)]
    unit = plant.Plant(logic.plant_params([1.5, -2.5, 0.5, 7.0], steps_v, 25e-6), seed=3)
    for channel in range(4):
        unit.p1(channel, 0, True, False)
        unit.auto_zero(channel)
        unit.p1(channel, 0, True, False)
        assert unit.decide(channel) in (0, 1)
