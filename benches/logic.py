#!/usr/bin/env python3
"""Logic bench: the reset test and the calibration search around the model's plant"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

from wholechip import BenchError, fail
from model.channel import CHANNELS, Params, trim

SOURCES = [ROOT / "rtl" / "blume_logic.sv", ROOT / "benches" / "logic_reset.sv"]
CASES = ROOT / "tests" / "cases" / "logic_cases.toml"
TESTBENCH = "logic_testbench"
SCENARIOS = 3
SCENARIO_LINE = re.compile(r"^scenario (?P<name>[a-z ,-]+): (?P<edges>\d+) clock edges checked, "
                           r"(?P<unknown>\d+) unknown output bits, cal_done (?P<done>[01xz])$")
SUMMARY_LINE = re.compile(r"^unknown_outputs = (?P<count>\d+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\d+\w*s\)$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"missing tool: {name}")
    return path


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}: "
                         f"{(result.stderr or result.stdout).strip()[-2000:]}")
    return result.stdout


def parse(text):
    """Read each scenario's line and the summary; any other line is an error."""
    scenarios, summary = [], None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or FINISH_LINE.match(line):
            continue
        if match := SCENARIO_LINE.match(line):
            scenarios.append(match)
        elif match := SUMMARY_LINE.match(line):
            if summary is not None:
                raise BenchError(f"line {number}: a second summary line")
            summary = int(match["count"])
        else:
            raise BenchError(f"line {number} of the reset test's output is not understood: {line!r}")
    if len(scenarios) != SCENARIOS:
        raise BenchError(f"{len(scenarios)} scenario lines, {SCENARIOS} expected")
    if summary is None:
        raise BenchError("the reset test printed no unknown_outputs line")
    for match in scenarios:
        if int(match["edges"]) == 0:
            raise BenchError(f"scenario {match['name']} checked no clock edge")
    return scenarios, summary


# Search testbench
CLOCK_NS = 62.5
FRAME = 128
SEARCH_FRAMES = 2 + 5 * 9 + 1
SKIP_FRAMES = 2
PASSES = 5
RAMP_FRAMES = 8
TIE_STEPS = 1e-6
DAC_WEIGHTS = [0.5, 1, 2, 4, 8]
RECORD_PREFIX = "logic-case "
END_PREFIX = "logic-end "

# Codes that the search can end on: the half unit is set after the last magnitude decision
SEARCH_CODES = [sign << 5 | 0x10 | magnitude for sign in (0, 1) for magnitude in range(16)]

RECORD_FIELDS = {
    "index": "count", "clocks": "count", "unknown_edges": "count", "first_unknown": "text",
    "done_clock": "count", "done_ps": "count", "done_fell": "flag", "codes": "codes",
    "trim_moved": "flag", "trim_after_load": "codes", "decisions": "counts",
    "cal_edges": "count", "rd_edges": "count", "latch_edges": "count",
}
NULLABLE = {"first_unknown", "done_clock", "done_ps", "codes", "trim_after_load"}


def expected_ps(frames):
    """Time from the reset release, half a clock before the first rising edge, to cal_done"""
    return round((frames * FRAME + 0.5) * CLOCK_NS * 1000)


def read_config(path):
    if not path.is_file():
        raise BenchError(f"missing case list {path}")
    try:
        config = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BenchError(f"case list {path} is garbled: {error}") from error
    try:
        if type(config["seed"]) is not int:
            raise ValueError("seed is not an integer")
        for key in ("noise_uv", "noise_band_sigmas"):
            if type(config[key]) not in (int, float) or not config[key] > 0:
                raise ValueError(f"{key} is not a positive number")
        steps = config["step_uv"]
        if not (isinstance(steps, list) and len(steps) == 4
                and all(type(s) in (int, float) and s > 0 for s in steps)):
            raise ValueError("step_uv is not four positive numbers")
        for group in config.get("group", []):
            if type(group.get("count")) is not int or group["count"] < 1 or not group.get("name"):
                raise ValueError(f"group {group!r} has no name or count")
            if not (group.get("skip") or group.get("boundary")):
                low, high = group["range"]
                if not 0 <= low < high:
                    raise ValueError(f"group {group['name']} has a bad range")
        for case in config.get("case", []):
            if not case.get("name"):
                raise ValueError(f"case {case!r} has no name")
            if case.get("skip"):
                if not (len(case["codes"]) == 4 and all(type(c) is int and 0 <= c < 64 for c in case["codes"])):
                    raise ValueError(f"case {case['name']} has no four 6-bit codes")
            elif not (len(case["residuals"]) == 4
                      and all(type(r) in (int, float) for r in case["residuals"])):
                raise ValueError(f"case {case['name']} has no four residuals")
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"case list {path} is garbled: {error}") from error
    return config


def plant_params(residuals, steps_v, noise_v):
    """An ideal channel model: exact binary DAC, no settling, memory, coupling or offset"""
    channels = {}
    for c, residual, step in zip(CHANNELS, residuals, steps_v):
        channels[c] = {
            "k1": 0.08, "k2": 0.1, "k3": 0.05, "k4": 0.08, "load1": 1.0, "load2": 1.0,
            "q1_normal": residual * step, "q1_cal": residual * step, "q2": 0.0,
            "dac_pos": [w * step for w in DAC_WEIGHTS], "dac_neg": [-w * step for w in DAC_WEIGHTS],
        }
    return {"channels": channels, "error_poly": [0.0], "settle1": 0.0, "settle2": 0.0,
            "memory1": 0.0, "memory2": 0.0, "coupling": 0.0, "comparator_offset": 0.0,
            "comparator_noise": noise_v, "comparator_carry": 0.0,
            # The cases give their decision noise as the comparator's alone
            "noise1": dict.fromkeys(CHANNELS, 0.0)}


def noise_band(config):
    """Each channel's band around a code boundary, in steps, where noise may pick either code"""
    return [config["noise_band_sigmas"] * config["noise_uv"] / (RAMP_FRAMES * step)
            for step in config["step_uv"]]


def expand(config):
    """Every case with its residuals, codes and plant, drawn from the list's seed"""
    rng = np.random.default_rng(config["seed"])
    steps_v = [s * 1e-6 for s in config["step_uv"]]
    band = noise_band(config)
    cases = []

    def add(name, kind, residuals, noisy, codes=None):
        residuals = [float(r) for r in residuals]
        noise_v = config["noise_uv"] * 1e-6 if noisy else 0.0
        cases.append({
            "index": len(cases) + 1, "name": name, "kind": kind, "residuals": residuals,
            "noisy": noisy, "codes": [int(c) for c in codes] if codes is not None else None,
            "seed": config["seed"] * 1000 + len(cases) + 1,
            "params": plant_params(residuals, steps_v, noise_v),
        })

    # Draw the seeded groups
    for group in config.get("group", []):
        for _ in range(group["count"]):
            signs = rng.permutation([1, 1, -1, -1])
            if group.get("skip"):
                add(group["name"], "skip", [0.0] * 4, False, rng.integers(0, 64, 4))
                continue
            if group.get("boundary"):
                boundaries = rng.integers(0, 16, 4)
                residuals = signs * (boundaries + rng.uniform(-1, 1, 4) * np.array(band))
            else:
                residuals = signs * rng.uniform(*group["range"], 4)
            codes = rng.integers(0, 64, 4) if group.get("load") else None
            add(group["name"], "load" if group.get("load") else "search", residuals,
                bool(group.get("noise")), codes)

    # Add the listed cases
    for case in config.get("case", []):
        if case.get("skip"):
            add(case["name"], "skip", [0.0] * 4, False, case["codes"])
        else:
            add(case["name"], "search", case["residuals"], bool(case.get("noise")))
    return cases


def code_text(code, step_v, channel):
    return f"{code} ({trim(channel, code) / step_v:+.1f} steps)"


def check_code(channel, residual, step_v, code, tolerance):
    """None when the code leaves the least residual, or is its neighbour within tolerance of their boundary"""
    ranked = sorted(SEARCH_CODES, key=lambda c: trim(channel, c))
    left = {c: residual + trim(channel, c) / step_v for c in ranked}
    best = min(ranked, key=lambda c: abs(left[c]))
    if code == best:
        return None
    if code in left and abs(ranked.index(code) - ranked.index(best)) == 1:
        boundary = -(trim(channel, code) + trim(channel, best)) / (2 * step_v)
        if abs(residual - boundary) <= tolerance:
            return None
    leaves = f"leaves {left[code]:+.3f}" if code in left else "is no code of the search"
    return (f"code {code_text(code, step_v, channel)} {leaves}, best {code_text(best, step_v, channel)} "
            f"leaves {left[best]:+.3f} steps of {residual:+.3f}")


def judge(case, record, config):
    """Each check of a case as (label, None when it passed or the reason it failed)"""
    params = Params.from_dict(case["params"])
    steps_v = [s * 1e-6 for s in config["step_uv"]]
    band = noise_band(config)
    skip = case["kind"] == "skip"
    checks = []

    # Final codes
    if skip:
        kept = record["codes"] == case["codes"]
        checks.append(("loaded codes reach trim", None if record["trim_after_load"] == case["codes"] else
                       f"trim {record['trim_after_load']} after the load of {case['codes']}"))
        checks.append(("codes kept", None if kept else f"codes {record['codes']} at cal_done, "
                       f"{case['codes']} loaded"))
    else:
        for number, c in enumerate(CHANNELS):
            if record["codes"] is None:
                reason = "no code read: cal_done never rose"
            else:
                tolerance = band[number] if case["noisy"] else TIE_STEPS
                reason = check_code(params.channels[c], case["residuals"][number], steps_v[number],
                                    record["codes"][number], tolerance)
            checks.append((f"channel {c} code", reason))

    # cal_done timing
    frames = SKIP_FRAMES if skip else SEARCH_FRAMES
    want = expected_ps(frames)
    if record["done_ps"] is None:
        reason = f"cal_done never rose in {record['clocks']} clock edges"
    elif record["done_ps"] != want:
        reason = f"cal_done rose after {record['done_ps'] / 1e6:.5f} us, not {want / 1e6:.5f} us"
    else:
        reason = None
    checks.append(("cal_done time", reason))
    checks.append(("cal_done stays high", "cal_done fell in normal operation" if record["done_fell"] else None))
    checks.append(("trim held", "trim moved in normal operation" if record["trim_moved"] else None))
    checks.append(("outputs known", None if record["unknown_edges"] == 0 else
                   f"{record['unknown_edges']} clock edges with an unknown output, first {record['first_unknown']}"))

    # Search activity
    if skip:
        activity = [record["decisions"] != [0] * 4, record["cal_edges"], record["rd_edges"], record["latch_edges"]]
        checks.append(("no search", None if not any(activity) else
                       f"decisions {record['decisions']}, cal high at {record['cal_edges']}, rd at "
                       f"{record['rd_edges']} and latch at {record['latch_edges']} clock edges"))
    else:
        checks.append(("five decisions a channel", None if record["decisions"] == [PASSES] * 4 else
                       f"decisions {record['decisions']}"))
    if case["kind"] == "load":
        checks.append(("load in normal operation", None if record["trim_after_load"] == case["codes"] else
                       f"trim {record['trim_after_load']} after the load of {case['codes']}"))
    return checks


def parse_record(line):
    """One case record of the testbench, checked field by field"""
    if not line.startswith(RECORD_PREFIX):
        raise BenchError(f"not a case record: {line!r}")
    try:
        data = json.loads(line[len(RECORD_PREFIX):])
        if not isinstance(data, dict) or set(data) != set(RECORD_FIELDS):
            raise ValueError("fields differ from the record's")
        for key, kind in RECORD_FIELDS.items():
            value = data[key]
            if value is None and key in NULLABLE:
                continue
            good = {
                "count": type(value) is int and value >= 0,
                "flag": type(value) is bool,
                "text": type(value) is str,
                "codes": isinstance(value, list) and len(value) == 4
                and all(type(v) is int and 0 <= v < 64 for v in value),
                "counts": isinstance(value, list) and len(value) == 4
                and all(type(v) is int and v >= 0 for v in value),
            }[kind]
            if not good:
                raise ValueError(f"{key} is {value!r}")
    except ValueError as error:
        raise BenchError(f"garbled case record ({error}): {line!r}") from error
    return data


def read_stream(lines, count, on_record):
    """Read the testbench's case records in order up to its end line"""
    records, ended = [], False
    for line in lines:
        line = line.rstrip("\n")
        if line.startswith(END_PREFIX):
            if ended or line != f"{END_PREFIX}{count}" or len(records) != count:
                raise BenchError(f"end line {line!r} after {len(records)} of {count} case records")
            ended = True
        elif line.startswith("logic-"):
            if ended:
                raise BenchError(f"case record after the end line: {line!r}")
            record = parse_record(line)
            if record["index"] != len(records) + 1:
                raise BenchError(f"case record {record['index']} where {len(records) + 1} was due")
            records.append(record)
            on_record(record)
    if not ended:
        raise BenchError(f"the testbench stopped after {len(records)} of {count} case records")
    return records


def case_line(case, record, checks, total, config):
    failed = [(label, reason) for label, reason in checks if reason is not None]
    steps_v = [s * 1e-6 for s in config["step_uv"]]
    params = Params.from_dict(case["params"])
    if case["kind"] == "skip":
        what = f"codes {' '.join(str(c) for c in case['codes'])} loaded"
    else:
        what = f"residuals {' '.join(f'{r:+.3f}' for r in case['residuals'])} steps"
        if case["noisy"]:
            what += f" with {config['noise_uv']:g} uV rms comparator noise"
    if record["codes"] is not None:
        codes = " ".join(f"{trim(params.channels[c], code) / step:+.1f}"
                         for c, code, step in zip(CHANNELS, record["codes"], steps_v))
        what += f", codes {codes} steps"
    if record["done_ps"] is not None:
        what += f", cal_done after {record['done_ps'] / 1e6:.5f} us"
    verdict = f"all {len(checks)} checks passed" if not failed else f"{len(failed)} of {len(checks)} checks failed"
    lines = [f"case {case['index']} of {total}, {case['name']} ({case['kind']}): {what}, {verdict}"]
    lines += [f"  miss in case {case['index']}, {label}: {reason}" for label, reason in failed]
    return lines, len(failed)


def cocotb_environment(folder, cases_path, seed):
    from model.cosim import CosimError, _cocotb_environment
    try:
        cocotb_env = _cocotb_environment()
    except CosimError as error:
        raise BenchError(str(error)) from error
    env = dict(os.environ)
    # Settings of the caller's cocotb would change the run, so they are dropped
    for key in list(env):
        if key.startswith(("COCOTB_", "GPI_", "PYTEST_")) or key in ("TOPLEVEL", "MODULE", "TESTCASE"):
            del env[key]
    env.update({
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": cocotb_env["gpi_users"],
        "PYTHONPATH": os.pathsep.join([str(ROOT / "benches"), str(ROOT)] + [p for p in sys.path if p]),
        "PATH": env.get("PATH", "") + os.pathsep + cocotb_env["libs_dir"],
        "COCOTB_TOPLEVEL": "blume_logic",
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_TEST_MODULES": TESTBENCH,
        "COCOTB_RESULTS_FILE": str(folder / "logic_testbench.xml"),
        "COCOTB_ANSI_OUTPUT": "0",
        "COCOTB_RANDOM_SEED": str(seed),
        "BLUME_LOGIC_CASES": str(cases_path),
    })
    return env, cocotb_env["vpi"]


def xml_passed(path):
    import xml.etree.ElementTree as ET
    try:
        cases = list(ET.parse(path).getroot().iter("testcase"))
    except (OSError, ET.ParseError):
        return False
    return len(cases) == 1 and not any(
        case.find(tag) is not None for case in cases for tag in ("failure", "error", "skipped"))


def run_search(folder):
    """Run every case in one Icarus run and print each case's line as its record comes in"""
    config = read_config(CASES)
    cases = expand(config)
    cases_path = folder / "logic_cases.json"
    cases_path.write_text(json.dumps(cases, indent=1))
    xml = folder / "logic_testbench.xml"
    xml.unlink(missing_ok=True)

    # Compile the logic alone, with the clock's timescale
    commands = folder / "logic_testbench.f"
    commands.write_text("+timescale+1ns/1ps\n")
    image = folder / "logic_testbench.vvp"
    run([tool("iverilog"), "-g2012", "-s", "blume_logic", "-f", str(commands), "-o", str(image),
         str(SOURCES[0])], folder)
    env, vpi = cocotb_environment(folder, cases_path, config["seed"])

    failures = 0

    def on_record(record):
        nonlocal failures
        case = cases[record["index"] - 1]
        lines, failed = case_line(case, record, judge(case, record, config), len(cases), config)
        failures += failed
        print("\n".join(lines), flush=True)

    with open(folder / "logic_testbench.log", "w") as log, \
            subprocess.Popen([tool("vvp"), "-n", "-m", vpi, str(image), "-none"], cwd=folder, env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                             text=True) as proc:
        def logged():
            for line in proc.stdout:
                log.write(line)
                log.flush()
                yield line
        try:
            read_stream(logged(), len(cases), on_record)
            for line in proc.stdout:
                log.write(line)
        except BenchError:
            proc.kill()
            raise
    if proc.returncode != 0:
        raise BenchError(f"vvp exited with {proc.returncode}; see {folder / 'logic_testbench.log'}")
    if not xml_passed(xml):
        raise BenchError(f"cocotb did not record the testbench as passed in {xml}")
    return failures, len(cases)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"missing source {source}")

    # Compile and run the reset test
    image = folder / "logic_reset.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image)] + [str(s) for s in SOURCES], folder)
    output = run([tool("vvp"), "-n", str(image)], folder)
    (folder / "logic_reset.log").write_text(output)
    scenarios, unknown = parse(output)

    for match in scenarios:
        print(f"reset test, {match['name']}: {match['edges']} clock edges checked with reset released, "
              f"{match['unknown']} output bits unknown at one of them, calibration done flag {match['done']} "
              f"at the end", flush=True)
    print(f"unknown_outputs = {unknown}", flush=True)

    # Run the search testbench around the model's plant
    print("search testbench: every case in one Icarus run through cocotb", flush=True)
    failures, count = run_search(folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"search testbench: {count} cases, {failures} failed checks, "
          f"{cpu.ru_utime + cpu.ru_stime:.1f} s of CPU in Icarus", flush=True)
    print(f"failures = {failures}")
    print(f"cases = {count}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(error)
