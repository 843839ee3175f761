#!/usr/bin/env python3
"""Logic bench: the reset test of the calibration and timing logic in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from wholechip import BenchError, fail

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "blume_logic.sv", ROOT / "benches" / "logic_reset.sv"]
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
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
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        fail(error)
