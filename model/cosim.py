"""Calibration search co-simulated in Icarus against the channel model"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "blume_logic.sv"
TOPLEVEL = "blume_logic"
TEST_MODULE = "model.cosim_test"
RESULTS_NAME = "cosim_results.json"
CLOCKS_PER_FRAME = 128


class CosimError(RuntimeError):
    """The co-simulation could not run or did not calibrate"""


def _cocotb_environment():
    """Paths of the installed cocotb, found from this Python, never from this machine's layout"""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} is not on PATH; install Icarus Verilog")
    try:
        import cocotb
        import cocotb_tools.config as cocotb_config
        import find_libpython
    except ImportError as e:
        raise CosimError(f"cocotb is not installed for {sys.executable} ({e}); run make deps") from e
    libpython = os.environ.get("LIBPYTHON_LOC") or find_libpython.find_libpython()
    if not libpython:
        raise CosimError(f"no libpython found for {sys.executable}; cocotb needs the shared library")
    try:
        vpi = cocotb_config.lib_entry("vpi", "icarus")
        entry = cocotb_config.pygpi_entry_point()
    except Exception as e:
        raise CosimError(f"cocotb {cocotb.__version__} has no Icarus VPI library: {e}") from e
    if not Path(vpi).is_file():
        raise CosimError(f"cocotb's Icarus VPI library {vpi} is missing")
    return {
        "version": cocotb.__version__,
        "vpi": vpi,
        "libs_dir": str(cocotb_config.libs_dir),
        "gpi_users": f"{libpython};{entry}",
    }


def _compile(workdir):
    """vvp image of the logic, with a 1 ns / 1 ps timescale for the 62.5 ns clock"""
    cmds = workdir / "cosim_cmds.f"
    cmds.write_text("+timescale+1ns/1ps\n")
    image = workdir / "blume_logic.vvp"
    proc = subprocess.run(
        ["iverilog", "-g2012", "-s", TOPLEVEL, "-f", str(cmds), "-o", str(image), str(RTL)],
        cwd=workdir, capture_output=True, text=True)
    if proc.returncode != 0:
        raise CosimError(f"iverilog failed on {RTL}:\n{proc.stdout}{proc.stderr}")
    return image


def read_results(path):
    """The test's results JSON, checked field by field"""
    path = Path(path)
    if not path.is_file():
        raise CosimError(f"the co-simulation wrote no results file {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as e:
        raise CosimError(f"results file {path} is garbled: {e}") from e
    if not isinstance(data, dict) or "status" not in data:
        raise CosimError(f"results file {path} is garbled: no status")
    status = data["status"]
    if status != "ok":
        message = data.get("message", "")
        if status == "timeout":
            raise CosimError(f"cal_done never rose: {message}")
        if status == "unknown_output":
            raise CosimError(f"unknown logic output: {message}")
        if status == "plant_error":
            trace = data.get("traceback", "")
            raise CosimError(f"the plant failed: {message}\n{trace}".rstrip())
        raise CosimError(f"the co-simulation failed ({status}): {message}")
    try:
        codes = data["codes"]
        decisions = data["decisions"]
        cal_time_us = data["cal_time_us"]
        frames = data["frames"]
        if not (isinstance(codes, list) and len(codes) == 4
                and all(type(c) is int and 0 <= c < 64 for c in codes)):
            raise ValueError(f"codes {codes!r} are not four 6-bit numbers")
        if type(cal_time_us) not in (int, float) or not cal_time_us > 0:
            raise ValueError(f"cal_time_us {cal_time_us!r} is not a positive number")
        if type(frames) is not int or frames < 0:
            raise ValueError(f"frames {frames!r} is not a count")
        if not isinstance(decisions, list):
            raise ValueError("decisions is not a list")
        for d in decisions:
            if not (isinstance(d, dict) and d.get("channel") in range(4)
                    and d.get("pass") in range(5) and d.get("answer") in (0, 1)
                    and all(type(d[k]) is int for k in ("channel", "pass", "answer"))):
                raise ValueError(f"decision {d!r} is not a channel, pass and answer")
    except (KeyError, TypeError, ValueError) as e:
        raise CosimError(f"results file {path} is garbled: {e}") from e
    return {
        "codes": codes,
        "cal_time_us": float(cal_time_us),
        "decisions": decisions,
        "frames": frames,
        "clocks": data.get("clocks"),
    }


def run_calibration(plant_factory, plant_args_json_path, workdir, timeout_frames=64):
    """Calibrate the four channels of the logic against the plant built by plant_factory

    plant_factory: "module:callable", importable with the repository on sys.path; called with
    the JSON file's object as keyword arguments (a list as positional arguments).
    timeout_frames: frames of 128 clocks after the reset release within which cal_done must rise.
    """
    if not isinstance(plant_factory, str) or plant_factory.count(":") != 1 \
            or not all(plant_factory.split(":")):
        raise CosimError(f"plant factory {plant_factory!r} is not of the form module:callable")
    args_path = Path(plant_args_json_path).resolve()
    if not args_path.is_file():
        raise CosimError(f"plant arguments {args_path} do not exist")
    if int(timeout_frames) < 1:
        raise CosimError("timeout_frames must be at least 1")
    max_clocks = int(timeout_frames) * CLOCKS_PER_FRAME + 1

    cocotb_env = _cocotb_environment()
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / RESULTS_NAME
    xml = workdir / "cosim_results.xml"
    for stale in (results, xml):
        stale.unlink(missing_ok=True)
    image = _compile(workdir)

    env = dict(os.environ)
    # Only what this Python's cocotb needs; COCOTB_* and GPI_* settings of the caller would
    # change the run, so they are dropped
    for key in list(env):
        if key.startswith(("COCOTB_", "GPI_", "PYTEST_")) or key in ("TOPLEVEL", "MODULE", "TESTCASE"):
            del env[key]
    env.update({
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": cocotb_env["gpi_users"],
        "PYTHONPATH": os.pathsep.join([str(ROOT)] + [p for p in sys.path if p]),
        "PATH": env.get("PATH", "") + os.pathsep + cocotb_env["libs_dir"],
        "COCOTB_TOPLEVEL": TOPLEVEL,
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_TEST_MODULES": TEST_MODULE,
        "COCOTB_RESULTS_FILE": str(xml),
        "COCOTB_ANSI_OUTPUT": "0",
        "BLUME_COSIM_ROOT": str(ROOT),
        "BLUME_COSIM_PLANT": plant_factory,
        "BLUME_COSIM_ARGS": str(args_path),
        "BLUME_COSIM_OUT": str(results),
        "BLUME_COSIM_MAX_CLOCKS": str(max_clocks),
    })
    log = workdir / "cosim.log"
    with open(log, "w") as f:
        proc = subprocess.run(["vvp", "-n", "-m", cocotb_env["vpi"], str(image), "-none"],
                              cwd=workdir, env=env, stdout=f, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    if results.is_file():
        # The test's own verdict names the cause best
        data = read_results(results)
        if proc.returncode != 0:
            raise CosimError(f"vvp exited with {proc.returncode} after a passing test; see {log}")
        if not _xml_passed(xml):
            raise CosimError(f"cocotb did not record the test as passed in {xml}; see {log}")
        data["cocotb_version"] = cocotb_env["version"]
        return data
    tail = "".join(log.read_text(errors="replace").splitlines(True)[-30:])
    raise CosimError(
        f"the co-simulation wrote no results file {results} (vvp exit {proc.returncode}); "
        f"end of {log}:\n{tail}")


def _xml_passed(xml):
    import xml.etree.ElementTree as ET
    try:
        cases = ET.parse(xml).getroot().iter("testcase")
        cases = list(cases)
    except (OSError, ET.ParseError):
        return False
    return len(cases) == 1 and not any(
        c.find(tag) is not None for c in cases for tag in ("failure", "error", "skipped"))
