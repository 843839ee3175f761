"""Whole-circuit bench decks for Blume"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHANNELS = "abcd"
VAG = 1.5
VTRP = 1.5125
VTRN = 1.4875

# Gear and KLU for speed. At reltol=1e-4 with 50 ns steps the level shifters stop the run with
# "timestep too small" at their edges, and so did reltol=1e-3 alone at reset release; a gmin of
# 1e-11 S and 100 iterations a time point carried every run through. The shunt gives floating
# hold nodes a DC path (1e12 ohm against 4 pF is a 4 s time constant).
OPTIONS = ".options method=gear reltol=1e-3 rshunt=1e12 gmin=1e-11 itl4=100 klu"

# Levels above the leaf cells, included by path
HIERARCHY = ["integrator", "branches", "trim_dac", "blume"]

# Logic outputs in the order of blume_cosim's ports
LOGIC_OUTPUTS = (["cal_done", "cal", "reset_ci", "clamp1", "clamp2"]
                 + [f"p1_{c}" for c in reversed(CHANNELS)]
                 + [f"p2_{c}" for c in reversed(CHANNELS)]
                 + [f"slot_{c}" for c in reversed(CHANNELS)]
                 + [f"rd_{c}" for c in reversed(CHANNELS)]
                 + ["prst", "latch"]
                 + [f"dac_{c}{k}" for c in reversed(CHANNELS) for k in reversed(range(5))])

BUS = (["cal", "reset_ci", "clamp1", "clamp2"]
       + [f"p1_{c}" for c in CHANNELS] + [f"p2_{c}" for c in CHANNELS]
       + [f"slot_{c}" for c in CHANNELS] + [f"rd_{c}" for c in CHANNELS]
       + ["prst", "latch"] + [f"dac_{c}{k}" for c in CHANNELS for k in range(5)])


class BenchError(RuntimeError):
    pass


def environment():
    """Read the corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_CORNER"]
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


def logic_lines(plusargs):
    args = " ".join(f'"{a}"' for a in [str(vvp_path())] + plusargs)
    outputs = " ".join(f"d_{n}" for n in LOGIC_OUTPUTS)
    bridged = [n for n in LOGIC_OUTPUTS if n != "cal_done"]
    return "\n".join([
        "* Logic in Icarus through d_cosim",
        f".model logic_core d_cosim simulation=\"ivlng\" sim_args=[{args}]",
        "* Logic output edges of 1 ns: with 0.3 ns edges into all level shifters at once the solver",
        "* stopped with \"timestep too small\" at slot boundaries.",
        ".model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n",
        ".model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}",
        "* The bench clock is an XSPICE digital oscillator. A clock made inside Icarus left the",
        "* analog solver behind the logic's time and stopped the run with \"timestep too small\",",
        "* and an analog pulse source doubled the run time with its breakpoints.",
        "aclk 0 d_clk clock_16m",
        ".model clock_16m d_osc cntl_array=[-1 1] freq_array=[16Meg 16Meg] duty_cycle=0.5 init_phase=180",
        "acmp [cmp] [d_cmp] to_logic",
        f"alogic [d_clk d_cmp] [{outputs}] logic_core",
        "abridge [" + " ".join(f"d_{n}" for n in bridged) + "] [" + " ".join(bridged) + "] to_analog",
        "adone [d_cal_done] [cal_done] to_analog",
    ])


def supplies():
    return "\n".join([
        "* Supplies and board references through 50 ohm with 100 nF",
        "vdd vdd 0 {vdd}",
        "vddd vddd 0 {vddd}",
        f"vag_src vag_s 0 {VAG}",
        "rag vag_s vag 50",
        "cag vag 0 100n",
        f"vtrp_src vtrp_s 0 {VTRP}",
        "rtrp vtrp_s vtrp 50",
        "ctrp vtrp 0 100n",
        f"vtrn_src vtrn_s 0 {VTRN}",
        "rtrn vtrn_s vtrn 50",
        "ctrn vtrn 0 100n",
        "* An attempt that starts with uic starts from these levels, because the operating point of",
        "* the whole circuit can fail with every switch open; the reset frames clear the start",
        f".ic v(vag)={VAG} v(vtrp)={VTRP} v(vtrn)={VTRN}",
    ])


def dut_line():
    bus = " ".join(BUS)
    return "\n".join([
        "* Device under test, output pin behind 500 ohm into 4 pF",
        f"xdut in_a in_b in_c in_d vag vtrp vtrn out cmp {bus} vdd vddd 0 blume",
        "rpin out pin 500",
        "cpin pin 0 4p",
        ".ic v(xdut.x1)=1.5 v(xdut.v1)=1.5 v(xdut.x2)=1.5 v(out)=1.5 v(pin)=1.5",
    ])


def inputs(levels):
    """Drive each input through 1 kohm; levels maps a channel to a PWL or DC text."""
    lines = ["* Inputs through 1 kohm"]
    for c in CHANNELS:
        lines.append(f"vin_{c} src_{c} 0 {levels.get(c, VAG)}")
        lines.append(f"rin_{c} src_{c} in_{c} 1k")
    return "\n".join(lines)


def deck(title, env, levels, plusargs, saves, written, stop_us, waves_name):
    """A whole-circuit deck: the circuit, its bench and one transient that writes a waveform file."""
    return "\n".join([
        f"* {title}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        hierarchy_includes(),
        OPTIONS,
        supplies(),
        inputs(levels),
        dut_line(),
        logic_lines(plusargs),
        ".save " + " ".join(saves),
        ".control",
        f"tran 50n {stop_us:.3f}u",
        f"wrdata {waves_name} " + " ".join(written),
        ".endc",
        ".end",
    ]) + "\n"


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    text = "set num_threads=1\n" + "".join(f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))
    (Path(folder) / ".spiceinit").write_text(text)


# The solver still stops now and then, and which run it hits moves with small changes. A run that
# stops at its first time point is repeated from the initial conditions (uic) in place of the
# operating point; one that stops later ("timestep too small" at a switching or latch edge) is
# repeated with trapezoidal in place of Gear integration. Four attempts at most.
ATTEMPT_LIMIT = 4


class StepTooSmall(BenchError):
    pass


class NoStart(StepTooSmall):
    pass


def _run_once(deck_path, log_path):
    folder = Path(deck_path).parent
    write_spiceinit(folder)
    print(f"running ngspice on {Path(deck_path).name}", flush=True)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    return check_log(result.returncode, log_path)


def _attempt_deck(deck_path, index, uic, method):
    """Write the deck for one attempt: the tran line's start and the integration method."""
    text = Path(deck_path).read_text()
    if ".options method=gear" not in text or "\ntran " not in text:
        raise BenchError(f"{deck_path} has no Gear options line or no tran line")
    lines = []
    for line in text.splitlines():
        if line.startswith("tran "):
            line = line.replace(" uic", "") + (" uic" if uic else "")
        if line.startswith(".options method=gear"):
            line = line.replace("method=gear", f"method={method}")
        lines.append(line)
    path = Path(deck_path).with_name(f"{Path(deck_path).stem}_try{index + 1}.sp")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_ngspice(deck_path, log_path=None):
    """Run a deck, repeating it in another way when the solver stops."""
    uic, method = False, "gear"
    errors = []
    for index in range(ATTEMPT_LIMIT):
        path = _attempt_deck(deck_path, index, uic, method)
        try:
            return _run_once(path, path.with_suffix(".log"))
        except NoStart as error:
            errors.append(str(error))
            uic = not uic
        except StepTooSmall as error:
            errors.append(str(error))
            if method == "trap":
                break
            method = "trap"
        print(f"{errors[-1]}; trying again (uic {uic}, {method})", flush=True)
    raise BenchError("every attempt stopped: " + "; ".join(errors))


def run_ngspice_parallel(deck_paths):
    """Run independent decks at once, one ngspice thread each, with their attempts in turn."""
    import concurrent.futures
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(deck_paths)) as pool:
        futures = [pool.submit(run_ngspice, path) for path in deck_paths]
        failures = []
        for future in futures:
            try:
                future.result()
            except BenchError as error:
                failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))


def check_log(returncode, log_path):
    text = Path(log_path).read_text(errors="replace")
    if "initial timepoint" in text or "operating point could not" in text:
        raise NoStart(f"ngspice: no start; see {log_path}")
    if "Timestep too small" in text or "timestep too small" in text:
        raise StepTooSmall(f"ngspice: timestep too small; see {log_path}")
    if returncode != 0:
        raise BenchError(f"ngspice failed (exit {returncode}); see {log_path}")
    for marker in ("simulation(s) aborted", "doAnalyses: TRAN", "fatal error"):
        if marker in text:
            raise BenchError(f"ngspice: '{marker}'; see {log_path}")
    check_time_reversals(text, log_path)
    return text


# Largest step back that the logic may be asked to take (half a clock period, so that no step
# back can span two clock edges), and how many such steps a run may hold
REVERSAL_LIMIT_S = 31.25e-9
REVERSAL_COUNT = 100


def check_time_reversals(text, log_path):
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
    if worst > REVERSAL_LIMIT_S or len(reversals) > REVERSAL_COUNT:
        raise BenchError(f"{len(reversals)} time reversals up to {worst * 1e9:.2f} ns; see {log_path}")
    print(f"logic time reversals: {len(reversals)}, longest {worst * 1e9:.2f} ns", flush=True)


def read_wrdata(path, names):
    """Read an ngspice wrdata file: a time and a value column for each vector."""
    import numpy as np
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise BenchError(f"garbled waveform file {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise BenchError(f"waveform file {path} has shape {data.shape}, expected {2 * len(names)} columns")
    time = data[:, 0]
    return time, {n: data[:, 2 * i + 1] for i, n in enumerate(names)}


def fail(error):
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
