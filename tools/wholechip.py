"""Whole-circuit bench decks for Blume"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHANNELS = "abcd"
VAG = 1.5

# Gear and KLU for speed. The shunt gives floating hold nodes a DC path (1e12 ohm against 4 pF
# is a 4 s time constant), and cshunt puts 10 aF on every node, the devices' inner nodes too.
# While an amplifier is open loop for the clock between its channel and its clamp, Newton's
# method can need more than 100 iterations; with 100 the step was cut until the run stopped.
OPTIONS = ".options method=gear reltol={reltol:g} rshunt=1e12 cshunt=1e-17 gmin=1e-11 itl4=500 klu"

# Options of the short block decks. On the extracted core a half-volt step read 8% low with
# cshunt=1e-17 and 9% low with KLU, so these keep ngspice's own solver and no shunt capacitance.
BLOCK_OPTIONS = ".options method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11 itl4=500"

# Levels above the leaf cells, included by path
HIERARCHY = ["branches", "flip_hold", "trim_dac", "trim_bus", "controls", "sense", "blume",
             "blume_int1"]


class BenchError(RuntimeError):
    pass


def environment():
    """Read the corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError(f"missing environment: {', '.join(missing)}")
    env = {n: os.environ[n] for n in names}
    for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(env[n]).is_file():
            raise BenchError(f"{n} names no file: {env[n]}")
    return env


def vvp_path():
    path = ROOT / "build" / "rtl" / "blume_cosim.vvp"
    if not path.is_file():
        raise BenchError(f"logic not built: {path} is missing (run make rtl)")
    return path


def hierarchy_includes():
    lines = []
    for name in HIERARCHY:
        path = ROOT / "cells" / f"{name}.sp"
        if not path.is_file():
            raise BenchError(f"missing cell file {path}")
        lines.append(f".include {path}")
    return "\n".join(lines)


def trim_word(codes):
    """Pack four {sign, half, b8, b4, b2, b1} codes into the logic's 24-bit trim word."""
    word = 0
    for index, code in enumerate(codes):
        if not 0 <= code < 64:
            raise BenchError(f"trim code out of range: {code}")
        word |= code << (6 * index)
    # Decimal, because ngspice reads a hex word with letters in sim_args as a parameter name
    return str(word)


def signed_code(steps, half=False):
    """Sign-magnitude code for a trim of the given whole steps."""
    magnitude = abs(int(steps))
    if magnitude > 15:
        raise BenchError(f"trim of {steps} steps is outside +/-15")
    sign = 1 if steps < 0 else 0
    return (sign << 5) | (int(half) << 4) | magnitude


# ngspice lowers the case of sim_args, so a path with capitals names no file and the logic never
# starts (a clone under /tmp/ci.J6Ia hung every run). Each run folder gets its own copy of the
# logic, and the decks name it relative to the folder that ngspice runs in.
LOGIC_NAME = "./blume_cosim.vvp"


def logic_model(plusargs):
    args = " ".join(f'"{a}"' for a in [LOGIC_NAME] + plusargs)
    # Outputs 0.1 ns after the clock. d_cosim issues an output at once when the solver's step ends
    # less than this delay after the clock, and then the solver stopped at the output's instant
    # (timestep too small): in every fast-corner ramp tried with 1.5 ns or more, now and then with
    # 0.7 ns. Otherwise it cuts the step back to just after the clock and issues the output from there.
    return f".model logic_core d_cosim simulation=\"ivlng\" delay=0.1n sim_args=[{args}]"


def inputs(levels):
    """Drive each input through 1 kohm; levels maps a channel to a PWL or DC text."""
    lines = ["* Inputs through 1 kohm"]
    for c in CHANNELS:
        lines.append(f"vin_{c} src_{c} 0 {levels.get(c, VAG)}")
        lines.append(f"rin_{c} src_{c} in_{c} 1k")
    return "\n".join(lines)


# Plain decks of the board and the device under test: the whole chip, or its INT1 half
BOARDS = {"blume": ROOT / "benches" / "chip.inc", "blume_int1": ROOT / "benches" / "chip_int1.inc"}


def deck(title, env, levels, plusargs, saves, written, stop_us, waves_name, dut="blume", reltol=1e-3, extra=()):
    """A whole-circuit deck: the circuit, its bench and one transient that writes a waveform file."""
    board = BOARDS[dut]
    if not board.is_file():
        raise BenchError(f"missing board deck {board}")
    return "\n".join([
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        hierarchy_includes(),
        OPTIONS.format(reltol=reltol),
        f".include {board}",
        inputs(levels),
        logic_model(plusargs),
        ".save " + " ".join(saves),
        *extra,
        ".control",
        "* Steps of at most 20 ns: with 50 ns the solver stopped at a slot edge (timestep too small)",
        f"tran 50n {stop_us:.3f}u 0 20n",
        f"wrdata {waves_name} " + " ".join(written),
        "rusage all",
        ".endc",
        ".end",
    ]) + "\n"


def prepare_folder(folder):
    """Write a run folder's .spiceinit and its copy of the logic once, before any run in it starts."""
    write_spiceinit(folder)
    source = vvp_path().read_bytes()
    target = Path(folder) / LOGIC_NAME
    if target.is_file() and target.read_bytes() == source:
        return
    scratch = target.with_name(f".{target.name}.{os.getpid()}")
    scratch.write_bytes(source)
    os.replace(scratch, target)


def write_spiceinit(folder):
    """Write the folder's .spiceinit once, before any run in it starts.

    ngspice reads the file as it starts, so a run that found it half written loaded no OSDI
    model. The file is written under another name and renamed, and left alone when it holds
    the same text already.
    """
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    # Keep the truncation tolerance that ngspice sets with XSPICE devices in the deck (trtol=1):
    # xtrtol=7 halved the time points but moved the step's gain by 0.5 dB and stopped runs at edges
    text = "set num_threads=1\n" + "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return
    scratch = path.with_name(f".spiceinit.{os.getpid()}")
    scratch.write_text(text)
    os.replace(scratch, path)


# Every run must start from its operating point and reach its end on the first attempt. A run
# that stops is repeated once on another grid of time steps, so that its other figures are still
# measured, and the bench prints the attempt count, which a first-attempt run leaves at 1.
ATTEMPT_LIMIT = 2
RETRY_MAX_STEP = "13n"


class StepTooSmall(BenchError):
    pass


def _run_once(deck_path, log_path):
    folder = Path(deck_path).parent
    print(f"running ngspice on {Path(deck_path).name}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = check_log(result.returncode, log_path, run_frames(deck_path))
    report_cost(text, deck_path)
    return text


def _attempt_deck(deck_path, index):
    """Write the deck for one attempt, the second with another maximum step."""
    import re
    text = Path(deck_path).read_text()
    if not re.search(r"^tran \S+ \S+ 0 20n$", text, re.M):
        raise BenchError(f"{deck_path} has no tran line with a 20 ns maximum step")
    if index > 0:
        text = re.sub(r"^(tran \S+ \S+ 0) 20n$", rf"\1 {RETRY_MAX_STEP}", text, flags=re.M)
    path = Path(deck_path).with_name(f"{Path(deck_path).stem}_try{index + 1}.sp")
    path.write_text(text)
    return path


def run_ngspice(deck_path):
    """Run a deck and return how many attempts it took."""
    prepare_folder(Path(deck_path).parent)
    return _run_attempts(deck_path)


def _run_attempts(deck_path):
    errors = []
    for index in range(ATTEMPT_LIMIT):
        path = _attempt_deck(deck_path, index)
        try:
            _run_once(path, path.with_suffix(".log"))
            return index + 1
        except StepTooSmall as error:
            errors.append(str(error))
            print(f"{error}; trying again with a maximum step of {RETRY_MAX_STEP}", flush=True)
    raise BenchError("every attempt stopped: " + "; ".join(errors))


def run_ngspice_parallel(deck_paths):
    """Run independent decks at once, one ngspice thread each; return the most attempts any took."""
    import concurrent.futures
    for folder in {Path(path).parent for path in deck_paths}:
        prepare_folder(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(deck_paths)) as pool:
        futures = [pool.submit(_run_attempts, path) for path in deck_paths]
        failures, attempts = [], []
        for future in futures:
            try:
                attempts.append(future.result())
            except BenchError as error:
                failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))
    return max(attempts)


def run_blocks(deck_paths):
    """Run short block decks at once, one ngspice thread each and one attempt, and return their logs."""
    import concurrent.futures
    for folder in {Path(path).parent for path in deck_paths}:
        write_spiceinit(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(deck_paths)) as pool:
        futures = [pool.submit(_run_once, path, Path(path).with_suffix(".log")) for path in deck_paths]
        logs = [future.result() for future in futures]
    # A failed operating point becomes a transient one silently, which need not be settled
    for path, text in zip(deck_paths, logs):
        if "Transient op started" in text:
            raise BenchError(f"ngspice found no operating point, only a transient one; see {Path(path).with_suffix('.log')}")
    return logs


def report_cost(text, deck_path):
    """Print the CPU time, accepted time points and rejections from ngspice's rusage."""
    import re
    fields = {}
    for name, key in (("cpu", r"Total analysis time \(seconds\)"), ("points", r"Accepted timepoints"),
                      ("rejected", r"Rejected timepoints"), ("iterations", r"Transient iterations")):
        match = re.search(key + r"\s*=\s*([0-9.eE+-]+)", text)
        fields[name] = match.group(1) if match else "?"
    print(f"cost of {Path(deck_path).name}: {fields['cpu']} s of analysis, {fields['points']} time points, "
          f"{fields['rejected']} rejected, {fields['iterations']} iterations", flush=True)


def check_log(returncode, log_path, frames):
    text = Path(log_path).read_text(errors="replace")
    if "initial timepoint" in text or "operating point could not" in text:
        raise StepTooSmall(f"ngspice: no operating point; see {log_path}")
    if "Timestep too small" in text or "timestep too small" in text:
        raise StepTooSmall(f"ngspice: timestep too small; see {log_path}")
    if returncode != 0:
        raise BenchError(f"ngspice failed (exit {returncode}); see {log_path}")
    for marker in ("simulation(s) aborted", "doAnalyses: TRAN", "fatal error"):
        if marker in text:
            raise BenchError(f"ngspice: '{marker}'; see {log_path}")
    check_time_reversals(text, log_path, frames)
    return text


# Largest step back that the logic may be asked to take (half a clock period, so that no step
# back can span two clock edges), and how many such steps a run may hold for each frame it spans.
# A 34-frame run held 117 and a 7-frame ramp at ff, 3.0 V, 85 C held 107, none near the bound.
REVERSAL_LIMIT_S = 31.25e-9
REVERSALS_PER_FRAME = 16
FRAME_S = 8e-6


def run_frames(deck_path):
    """Frames that a deck's transient spans, from its tran line."""
    import re
    text = Path(deck_path).read_text()
    match = re.search(r"^tran \S+ ([0-9.]+)u ", text, re.M)
    if not match:
        raise BenchError(f"{deck_path} has no tran line with a stop time in us")
    return float(match.group(1)) * 1e-6 / FRAME_S


def check_time_reversals(text, log_path, frames):
    """Accept only short, rare steps back of the analog solver behind the logic.

    When ngspice rejects a time step after Icarus has advanced, the shim reports a time
    reversal and keeps the logic's later state. Logic events lie on the 62.5 ns clock grid, so
    a step back of less than half a period reaches back over at most one clock edge.
    """
    import re
    lines = [line for line in text.splitlines() if "Error" in line and "time reversal" not in line
             and "measure" not in line]
    if lines:
        raise BenchError(f"ngspice: {lines[0].strip()}; see {log_path}")
    reversals = re.findall(r"time reversal \(([-0-9.e+]+)->([-0-9.e+]+)\)", text)
    if len(reversals) != text.count("time reversal"):
        raise BenchError(f"unparsed time reversal message; see {log_path}")
    worst = max((float(a) - float(b) for a, b in reversals), default=0.0)
    allowed = REVERSALS_PER_FRAME * frames
    if worst > REVERSAL_LIMIT_S or len(reversals) > allowed:
        raise BenchError(f"{len(reversals)} time reversals up to {worst * 1e9:.2f} ns in {frames:.1f} frames "
                         f"(at most {allowed:.0f}); see {log_path}")
    print(f"logic time reversals: {len(reversals)} in {frames:.1f} frames, longest {worst * 1e9:.2f} ns", flush=True)


def read_wrdata(path, names, rows=10, rising=False):
    """Read an ngspice wrdata file: an axis (time or frequency) and a value column for each vector.

    Every value must be finite; with rising, the axis must increase from row to row.
    """
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"garbled data file {path}: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < rows:
        raise BenchError(f"data file {path} has shape {data.shape}, expected {2 * len(names)} columns "
                         f"and {rows} rows at least")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"data file {path} holds values that are not finite")
    axis = data[:, 0]
    if rising and np.any(np.diff(axis) <= 0):
        raise BenchError(f"data file {path} does not rise in its first column")
    return axis, {n: data[:, 2 * i + 1] for i, n in enumerate(names)}


def fail(error):
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
