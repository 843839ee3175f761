#!/usr/bin/env python3
"""Blume logic through the OpenROAD flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from wholechip import BenchError, fail

SOURCES = Path(__file__).resolve().parent
CONFIG = SOURCES / "config.mk"
SDC = SOURCES / "constraint.sdc"
MEASURE = SOURCES / "measure.tcl"
RTL = ROOT / "rtl" / "blume_logic.sv"
DESIGN = "blume_logic"
PERIOD_NS = 62.5
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORNER_KEYS = {
    "corner": str,
    "setup_slack_ns": float,
    "hold_slack_ns": float,
    "max_slew_violations": int,
    "max_capacitance_violations": int,
    "max_fanout_violations": int,
    "cells": int,
    "fill_cells": int,
    "core_width_um": float,
    "core_height_um": float,
}
ROUTE_KEY = "detailedroute__route__drc_errors"
STAGE_LINE = re.compile(r"^(Running \S+, stage|\[INFO RSZ-00(?:32|33|46|59)\])")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"missing tool: {name}")
    return path


def parse_corner(text, corner):
    """Read measure.tcl's report of one corner; every key once, then the end marker."""
    values = {}
    lines = text.splitlines()
    if not lines or lines[-1].strip() != "end":
        raise BenchError(f"{corner} corner report has no end line (truncated?)")
    for number, line in enumerate(lines[:-1], 1):
        fields = line.split()
        if len(fields) != 2 or fields[0] not in CORNER_KEYS:
            raise BenchError(f"{corner} corner report, line {number} is not understood: {line!r}")
        key, value = fields
        if key in values:
            raise BenchError(f"{corner} corner report, line {number}: {key} a second time")
        kind = CORNER_KEYS[key]
        if kind is str:
            values[key] = value
            continue
        if not NUMBER.match(value) or (kind is int and "." in value):
            raise BenchError(f"{corner} corner report, line {number}: {key} is not a number: {value!r}")
        values[key] = kind(value)
    missing = [key for key in CORNER_KEYS if key not in values]
    if missing:
        raise BenchError(f"{corner} corner report lacks {', '.join(missing)}")
    if values["corner"] != corner:
        raise BenchError(f"{corner} corner report is of corner {values['corner']}")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if values[key] >= PERIOD_NS:
            raise BenchError(f"{corner} corner report: {key} of {values[key]} ns, so no path was timed")
    if values["cells"] == 0:
        raise BenchError(f"{corner} corner report counts no cell")
    return values


def parse_route(text):
    """Read the detailed router's violation count from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"detailed route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise BenchError(f"detailed route metrics lack {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"detailed route metrics: {ROUTE_KEY} is not a count: {value!r}")
    return value


def read(path, what):
    if not path.is_file():
        raise BenchError(f"missing {what}: {path}")
    return path.read_text()


def run_flow(folder, environment):
    """Run the stock flow to the final layout, printing its stages."""
    command = [tool("make"), "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", "FLOW_VARIANT=base", "finish"]
    print(f"flow: {' '.join(command)}", flush=True)
    log = folder / "flow.log"
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        tail = []
        for line in process.stdout:
            output.write(line)
            tail = (tail + [line.rstrip()])[-30:]
            if STAGE_LINE.match(line):
                print(f"flow: {line.rstrip()}", flush=True)
        process.wait()
    if process.returncode != 0:
        raise BenchError(f"the flow exited with {process.returncode} (see {log}):\n" + "\n".join(tail))


def measure(folder, results, corner, environment):
    """Time the routed block with one corner's Liberty loaded."""
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {results / name}")
    report = folder / f"corner_{corner}.rpt"
    report.unlink(missing_ok=True)
    corner_environment = dict(environment,
                              BLUME_LIB=str(Path(environment["PLATFORM_DIR"]) / "lib" / LIBERTY[corner]),
                              BLUME_ODB=str(results / "6_final.odb"),
                              BLUME_SPEF=str(results / "6_final.spef"),
                              BLUME_SDC=str(SDC), BLUME_CORNER=corner, BLUME_REPORT=str(report))
    log = folder / f"corner_{corner}.log"
    with open(log, "w") as output:
        result = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-threads", "2", "-exit",
                                 str(MEASURE)], cwd=folder, env=corner_environment, stdout=output,
                                stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"openroad at the {corner} corner exited with {result.returncode} "
                         f"(see {log}):\n{log.read_text()[-2000:]}")
    return parse_corner(read(report, f"{corner} corner report"), corner)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchError(f"FLOW_HOME names no OpenROAD flow: {flow_home!r}")
    for path in (CONFIG, SDC, MEASURE, RTL, SOURCES / "post_cts.tcl", SOURCES / "make_tracks.tcl",
                 SOURCES / "fastroute.tcl"):
        if not path.is_file():
            raise BenchError(f"missing source {path}")
    for name in ("yosys", "openroad", "klayout"):
        tool(name)

    # Start from an empty run folder, with a short TMPDIR for yosys-abc
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=flow_home,
                       PLATFORM_DIR=str(Path(flow_home) / "platforms" / PLATFORM))
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"

    start = time.monotonic()
    run_flow(folder, environment)
    flow_seconds = time.monotonic() - start
    print(f"flow: finished in {flow_seconds:.0f} s", flush=True)

    # Read the router's count and each corner's timing
    base = f"{PLATFORM}/{DESIGN}/base"
    results = folder / "results" / base
    drc = parse_route(read(folder / "logs" / base / "5_2_route.json", "detailed route metrics"))
    corners = {}
    for corner in LIBERTY:
        print(f"timing: loading the routed block at the {corner} corner alone", flush=True)
        corners[corner] = measure(folder, results, corner, environment)

    electrical = 0
    for corner, values in corners.items():
        counts = [values[k] for k in ("max_slew_violations", "max_capacitance_violations", "max_fanout_violations")]
        electrical += sum(counts)
        print(f"{corner} corner: setup slack {values['setup_slack_ns']:.3f} ns, hold slack "
              f"{values['hold_slack_ns']:.3f} ns, violations of max slew {counts[0]}, max capacitance "
              f"{counts[1]}, max fanout {counts[2]}", flush=True)
    sizes = {(v["cells"], v["core_width_um"], v["core_height_um"]) for v in corners.values()}
    if len(sizes) != 1:
        raise BenchError(f"the corners read different layouts: {sorted(sizes)}")
    cells, width, height = sizes.pop()
    print(f"routed block: {cells} cells beside {corners['slow']['fill_cells']} fill cells, core "
          f"{width:.2f} x {height:.2f} um ({width * height:.0f} um2)")
    print(f"detailed route: {drc} violations; flow and timing took {time.monotonic() - start:.0f} s")

    print(f"violations = {drc + electrical}")
    for corner, values in corners.items():
        print(f"slack_{corner}_ns = {min(values['setup_slack_ns'], values['hold_slack_ns']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(error)
