"""Block simulations of the capacitors, the amplifier and the trim DACs for the channel model"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wholechip  # noqa: E402

CHANNELS = "abcd"
CELLS = ROOT / "cells"
BOARD = ROOT / "benches" / "board.inc"

# AC measurement of the capacitors
CAP_FREQ = 1e5
# Order of the OTA's input error polynomial, and the swing asked of the output around VAG
POLY_ORDER = 5
SWING_TARGET = 1.1
RAIL_MARGIN = 0.45
SWEEP_STEP = 0.01
# Band of the OTA noise that reaches the samples. CDS clamps each amplifier once a slot, which
# takes its offset and its flicker noise out (a high-pass far above the flicker corner), so the
# thermal part is integrated from 10 kHz up to where the loop has long rolled off. The flicker
# noise still above 10 kHz is 3 to 4% of that variance at tt.
NOISE_FSTART = 1e4
NOISE_FSTOP = 1e9
# A DC path for the noise loops that makes no noise. It must stay far below the 1e12 ohm shunt
# that the corner's options put on every node, or the shunt moves the DC point.
NOISE_DC_FEEDBACK_OHM = 1e9
# Wire loads of the schematic estimates on X1, X2, V1 and VO (architecture, Blocks)
WIRE_F = 5e-15
# Trim transfers: one per frame, each channel on its own OTA and CI on the shared bus
DAC_CODES = ("half", "1", "2", "4", "8")
DAC_LINES = {"1": 0, "2": 1, "4": 2, "8": 3, "half": 4}  # bus line of each weight (blume_logic dac[4:0])
# Phases of the DAC deck. P2 only resets the DAC's top plate (a few ns); in P1 the OTA settles
# from the bus step to about 1 uV of 2.2 mV in 150 ns, then V1 creeps by the leakage into X,
# which the empty frames take out.
P2_NS = 200.0
P1_NS = 400.0
CLOCK_NS = 62.5
LATE_NS = 12.0
EDGE_NS = 2.0
RESET_NS = 1000.0
# The bus steps this long after the on switches close; the channels' switches open this far apart
BUS_AFTER_ON_NS = 12.0
STAGGER_NS = 25.0
# Where a switch opens, the charge it leaves on the DAC's top plate depends on the state of the
# bus line behind it, and the solver must take the same steps through every opening edge, or its
# error (several uV on V1 at reltol=1e-4, in the frames of one sign) does not cancel against the
# empty frames. Four breakpoints across each 2 ns opening edge, and a looser truncation tolerance
# (the breakpoints set the steps there), leave 0.2 uV against runs at reltol=1e-7 (tt and fast)
# at a third of their cost.
OFF_OPEN_SEGMENTS = 4
ON_OPEN_SEGMENTS = 4
DAC_TRTOL = 50
DAC_RELTOL = 1e-4
TRAN_STEP_NS = 10.0
TRAN_MAX_NS = 50.0


class BlockError(wholechip.BenchError):
    """A block simulation failed or gave no usable figure (a RuntimeError, as BenchError is)."""


# ---------------------------------------------------------------------------------------------
# Reading the cells

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with an optional scale suffix, e.g. '51.6u' or '5.1f'."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*\s*",
                         str(text), re.I)
    if not match:
        raise BlockError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= _SUFFIX[match.group(2).lower()]
    return value


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise BlockError("continuation line with nothing before it")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"missing cell file {path}")
    return path.read_text()


def subckt(text, name, where="cell file"):
    """Ports and body lines of one subcircuit in a SPICE text."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [w for w in words[2:] if "=" not in w]
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise BlockError(f"subcircuit {name} in {where} has no .ends")
    raise BlockError(f"no subcircuit {name} in {where}")


def instance(body, name, where="cell"):
    """Nodes, model and parameters of one instance line (an X line) in a subcircuit body."""
    for line in body:
        words = line.split()
        if words[0].lower() == name.lower():
            plain = [w for w in words[1:] if "=" not in w]
            params = {}
            for w in words[1:]:
                if "=" in w:
                    key, value = w.split("=", 1)
                    params[key.lower()] = value
            if not plain:
                raise BlockError(f"instance {name} in {where} has no nodes")
            return plain[:-1], plain[-1], params
    raise BlockError(f"no instance {name} in {where}")


def cap_size(path, cell, name):
    """Top node, bottom node, w and l (as written) of a cap_cmim instance in a cell file."""
    _, body = subckt(read_cell(path), cell, str(path))
    nodes, model, params = instance(body, name, f"{cell} of {path}")
    if model.lower() != "cap_cmim":
        raise BlockError(f"{name} in {path} is a {model}, not a cap_cmim")
    if len(nodes) != 2 or "w" not in params or "l" not in params:
        raise BlockError(f"{name} in {path} has no plates or no w and l")
    for key in ("w", "l"):
        if not spice_number(params[key]) > 0:
            raise BlockError(f"{name} in {path} has {key}={params[key]}")
    return nodes[0], nodes[1], params["w"], params["l"]


def dac_units(path=CELLS / "blume.sp"):
    """Unit capacitor of each channel's trim_dac instance in the top level."""
    _, body = subckt(read_cell(path), "blume", str(path))
    units = {}
    for c in CHANNELS:
        _, model, params = instance(body, f"xdac_{c}", f"blume of {path}")
        if model.lower() != "trim_dac" or "cu" not in params:
            raise BlockError(f"xdac_{c} in {path} is no trim_dac with a cu")
        units[c] = spice_number(params["cu"])
        if not 0 < units[c] < 1e-12:
            raise BlockError(f"xdac_{c} in {path} has cu={params['cu']}")
    return units


def board_level(name, path=BOARD):
    """DC level of a board source, e.g. vtrp_src."""
    text = read_cell(path)
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == name.lower() and len(words) >= 4:
            value = words[-1]
            return spice_number(value)
    raise BlockError(f"no source {name} in {path}")


def probe(text, cell, new_name, extra_ports, where="cell file"):
    """A copy of a subcircuit with some of its inner nodes brought out as ports."""
    ports, body = subckt(text, cell, where)
    nodes = set()
    for line in body:
        nodes.update(w for w in line.split()[1:] if "=" not in w)
    for port in extra_ports:
        if port in ports:
            raise BlockError(f"{port} is already a port of {cell}")
        if port not in nodes:
            raise BlockError(f"{cell} in {where} has no node {port}")
    header = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            header = words
            break
    defaults = [w for w in header[2:] if "=" in w]
    return ports, "\n".join([f".subckt {new_name} " + " ".join(ports + list(extra_ports) + defaults)]
                            + body + [f".ends {new_name}"])


def connect(name, ports, mapping, model, params=""):
    """An instance line with its nodes given by port name, in the order of the subcircuit."""
    missing = [p for p in ports if p not in mapping]
    if missing:
        raise BlockError(f"{name}: no connection for ports {', '.join(missing)} of {model}")
    extra = set(mapping) - set(ports)
    if extra:
        raise BlockError(f"{name}: {model} has no ports {', '.join(sorted(extra))}")
    return f"{name} " + " ".join(mapping[p] for p in ports) + f" {model}" + (f" {params}" if params else "")


def switches_open(ports, fixed):
    """Controls of a block with every switch open: each control low and its complement high.

    `fixed` maps the ports that are no controls (signals) to their nodes; vdd and vss go to
    the supply and ground.
    """
    mapping = dict(fixed)
    mapping.update({"vdd": "vdd", "vss": "0"})
    for p in ports:
        if p in mapping:
            continue
        if p + "b" in ports:
            if p + "b" in mapping:
                raise BlockError(f"control {p}b pairs twice")
            mapping[p] = "0"
            mapping[p + "b"] = "vdd"
    missing = [p for p in ports if p not in mapping]
    if missing:
        raise BlockError(f"ports without a level: {', '.join(missing)}")
    return mapping


# ---------------------------------------------------------------------------------------------
# Reading ngspice's output

def read_values(text, names, where="ngspice output"):
    """Values printed as 'name = value' (print or meas); each name must appear and be finite."""
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
        if not matches:
            raise BlockError(f"{where}: no value of {name}")
        try:
            value = float(matches[-1])
        except ValueError:
            raise BlockError(f"{where}: garbled value of {name}: {matches[-1]!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"{where}: {name} is {value}")
        values[name] = value
    return values


def check_log(text, returncode, where):
    if returncode != 0:
        raise BlockError(f"ngspice failed on {where} (exit {returncode})")
    # A failed operating point silently becomes a transient one, which need not be settled
    for marker in ("simulation(s) aborted", "Timestep too small", "timestep too small", "fatal error",
                   "singular matrix", "Unknown model type", "could not find", "no such vector",
                   "Transient op started"):
        if marker.lower() in text.lower():
            raise BlockError(f"ngspice: '{marker}' in {where}")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise BlockError(f"ngspice on {where}: {errors[0].strip()}")


# ---------------------------------------------------------------------------------------------
# Fits

def fit_error_poly(u, e, order=POLY_ORDER):
    """Least-squares coefficients, lowest order first, of e(u)."""
    u = np.asarray(u, dtype=float)
    e = np.asarray(e, dtype=float)
    if u.shape != e.shape or u.ndim != 1 or u.size < 3 * (order + 1):
        raise BlockError(f"error sweep has {u.size} points; at least {3 * (order + 1)} are needed")
    if not (np.all(np.isfinite(u)) and np.all(np.isfinite(e))):
        raise BlockError("error sweep holds values that are not finite")
    if np.any(np.diff(u) <= 0):
        raise BlockError("the output does not rise monotonically through the sweep")
    # Fit in a scaled variable, then bring the coefficients back to volts
    scale = max(abs(u[0]), abs(u[-1]))
    coeffs = np.polynomial.polynomial.polyfit(u / scale, e, order)
    return [float(c / scale ** k) for k, c in enumerate(coeffs)]


def local_gain(u, e, half_width=0.1):
    """Small-signal gain at u = 0: the inverse slope of e over |u| <= half_width."""
    u = np.asarray(u, dtype=float)
    e = np.asarray(e, dtype=float)
    near = np.abs(u) <= half_width
    if near.sum() < 5:
        raise BlockError(f"only {near.sum()} sweep points within {half_width} V of VAG")
    slope = np.polyfit(u[near], e[near], 1)[0]
    if not slope > 0:
        raise BlockError(f"the input error falls with the output (slope {slope:.3g}): no amplifier")
    return float(1.0 / slope)


def swing(vdd, target=SWING_TARGET, margin=RAIL_MARGIN, vag=wholechip.VAG):
    """Range of u = out - VAG asked of the sweep: +/-target, or margin from either rail."""
    low = max(-target, margin - vag)
    high = min(target, vdd - margin - vag)
    if not high > 0 > low:
        raise BlockError(f"no output swing at {vdd} V")
    return low, high


def density_at(freq, density, at):
    """Log-log interpolation of a spectrum at one frequency."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise BlockError(f"{at:g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(at), np.log(freq), np.log(density))))


def check_spectrum(freq, density, name):
    density = np.asarray(density, dtype=float)
    if density.size < 10 or not np.all(np.isfinite(density)) or not np.all(density > 0):
        raise BlockError(f"{name}: noise spectrum not positive and finite (a device with negative noise?)")


# ---------------------------------------------------------------------------------------------
# Running decks

class Runner:
    def __init__(self, env, folder):
        self.folder = Path(folder) / "blocks"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = self._file(env, "SIGNOFF_HEADER")
        self.netlist = self._file(env, "SIGNOFF_NETLIST")
        self.runs = []
        # Once, before any run in this folder starts
        wholechip.write_spiceinit(self.folder)

    @staticmethod
    def _file(env, name):
        value = env.get(name)
        if not value or not Path(value).is_file():
            raise BlockError(f"{name} names no file: {value!r}")
        return value

    def head(self, title, cells=()):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        for cell in cells:
            path = CELLS / f"{cell}.sp"
            if not path.is_file():
                raise BlockError(f"missing cell file {path}")
            lines.append(f".include {path}")
        return "\n".join(lines)

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.runs.append({"deck": deck.name, "cpu_s": round(cpu, 3)})
        output = log.read_text(errors="replace")
        check_log(output, result.returncode, f"{deck} (see {log})")
        return output


def _supplies():
    return "\n".join(["vdd vdd 0 {vdd}", "vddd vddd 0 {vddd}"])


def _ota(netlist_text, where):
    ports, _ = subckt(netlist_text, "ota", where)
    return ports


def _ota_line(name, ports, inp, inn, out, ground="0"):
    return connect(name, ports, {"inp": inp, "inn": inn, "out": out, "vbn": "vbn", "vbp": "vbp",
                                 "vbcn": "vbcn", "vbcp": "vbcp", "vdd": "vdd", "vss": ground}, "ota")


def _bias_line(netlist_text, where, ground="0"):
    ports, _ = subckt(netlist_text, "bias", where)
    return connect("xbias", ports, {"vbn": "vbn", "vbp": "vbp", "vbcn": "vbcn", "vbcp": "vbcp",
                                    "vdd": "vdd", "vss": ground}, "bias")


# ---------------------------------------------------------------------------------------------
# Capacitors

def caps_deck(runner):
    """AC deck of every capacitor: 1 V at 100 kHz on one plate, the other at VAG."""
    vag = wholechip.VAG
    plain = {}
    for c in CHANNELS:
        plain[f"ci1_{c}"] = cap_size(CELLS / "integrator.sp", "integrator", f"xci{c}")
        plain[f"ci2_{c}"] = plain[f"ci1_{c}"]
        plain[f"c2_{c}"] = cap_size(CELLS / "branches.sp", "branches", f"xc2{c}")
    plain["c1"] = cap_size(CELLS / "branches.sp", "branches", "xc1")
    plain["c4"] = cap_size(CELLS / "branches.sp", "branches", "xc4")

    # C3's top plate on the flip_hold block, every switch open, its bottom plate held at VAG
    text = read_cell(CELLS / "flip_hold.sp")
    tops, bottoms = {}, {}
    for c in CHANNELS:
        tops[c], bottoms[c], _, _ = cap_size(CELLS / "flip_hold.sp", "flip_hold", f"xc3{c}")
    ports, probe_text = probe(text, "flip_hold", "flip_hold_probe",
                              [tops[c] for c in CHANNELS] + [bottoms[c] for c in CHANNELS],
                              str(CELLS / "flip_hold.sp"))
    mapping = switches_open(ports, {p: "vag" for p in ("vo", "vag", "x1", "vos")})
    for c in CHANNELS:
        mapping[tops[c]] = f"t3_{c}"
        mapping[bottoms[c]] = "vag"
    # Ports of the probe: the block's own, then the plates brought out
    all_ports = ports + [tops[c] for c in CHANNELS] + [bottoms[c] for c in CHANNELS]

    lines = [runner.head("Capacitors between their plates, and C3 with its top-plate load", ["flip_hold"]),
             probe_text, _supplies(), f"vag vag 0 {vag}"]
    for name, (_, _, w, l) in plain.items():
        lines += [f"v_{name} t_{name} 0 dc {vag} ac 1", f"x_{name} t_{name} vag cap_cmim w={w} l={l}"]
    for c in CHANNELS:
        lines.append(f"v_c3_{c} t3_{c} 0 dc {vag} ac 1")
    lines.append(connect("xhold", all_ports, mapping, "flip_hold_probe"))
    names = list(plain) + [f"c3_{c}" for c in CHANNELS]
    control = [".control", "set numdgt=12", f"ac lin 1 {CAP_FREQ:g} {CAP_FREQ:g}"]
    for name in names:
        source = f"v_{name}"
        control.append(f"let {name} = imag(-i({source}))/(2*pi*{CAP_FREQ:g})")
    control += [f"print {name}" for name in names]
    control += ["rusage totiter", ".endc", ".end"]
    output = runner.run("caps", "\n".join(lines + control) + "\n")
    values = read_values(output, names, "caps deck")
    for name, value in values.items():
        if not 1e-15 < value < 1e-10:
            raise BlockError(f"caps deck: {name} = {value:g} F is no capacitor of this chip")
    return values


# ---------------------------------------------------------------------------------------------
# OTA: DC error

def ota_dc_deck(runner, vdd, netlist_text):
    """The OTA in feedback with its inputs at VAG, as in the integrators, output swept.

    A DC source between the output and the inverting input sets u = out - VAG, so that the
    inputs stay at VAG as in the chip, where the integrators hold both inputs there. A plain
    follower sweeps the input common mode with the output: its NMOS pair runs out of headroom
    below an input of about 0.75 V, and the error reads 51 mV at u = -1.1 V (tt), which no
    integrator of this chip ever sees. There is no resistive load in the chip, so DC needs none.
    """
    low, high = swing(vdd)
    ports = _ota(netlist_text, runner.netlist)
    vag = wholechip.VAG
    lines = [runner.head("OTA input error over the output swing, inputs at VAG"), _supplies(),
             _bias_line(netlist_text, runner.netlist),
             f"vinp inp 0 {vag}",
             "vu out inn 0",
             _ota_line("xota", ports, "inp", "inn", "out"),
             ".control", "set numdgt=12",
             f"dc vu {low:.4f} {high:.4f} {SWEEP_STEP:g}",
             f"let out_u = v(out) - {vag}",
             "let in_err = v(inp) - v(inn)",
             "wrdata ota_dc.txt out_u in_err",
             # Print the operating point at u = 0, the noise deck's starting guess
             "op", "print all",
             "rusage totiter", ".endc", ".end"]
    output = runner.run("ota_dc", "\n".join(lines) + "\n")
    _, waves = wholechip.read_wrdata(runner.folder / "ota_dc.txt", ["out_u", "in_err"], rows=3)
    u, e = waves["out_u"], waves["in_err"]
    return u, e, operating_point(output)


def core_start(start, instance, netlist, held):
    """An .ic line that starts a drawn core's amplifier and the bias cell at the OTA deck's
    operating point, and the nodes in held at VAG. The extraction names the amplifier's nodes
    xota_NAME."""
    text = Path(netlist).read_text()
    drawn = set(re.findall(r"\bxota_(\w+)", text))
    if not drawn:
        raise BlockError(f"{netlist} holds no drawn amplifier nodes (xota_...)")
    guess = dict.fromkeys(held, wholechip.VAG)
    for name, value in start.items():
        if name.startswith("xota."):
            node = name.split(".", 1)[1]
            if node in drawn:
                guess[f"{instance}.xota_{node}"] = value
        else:
            guess[name] = value
    return ".ic " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(guess.items()))


def operating_point(output):
    """Node voltages of the bias cell and the OTA from an op's 'print all', by name."""
    nodes = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*((?:xbias|xota)\.[a-z0-9_.]+|vb[np]c?[np]?)\s*=\s*(\S+)\s*", line, re.I)
        if match and "#" not in match.group(1):
            nodes[match.group(1).lower()] = spice_number(match.group(2))
    if not any(name.startswith("xota.") for name in nodes) or not any(name.startswith("xbias.") for name in nodes):
        raise BlockError("the OTA deck printed no operating point of the OTA and the bias cell")
    return nodes


# ---------------------------------------------------------------------------------------------
# Noise of both amplifiers in every phase that CDS samples

# Frequency at which the island's capacitance is read, far above the 1e9 H feedback's resonance
ISLAND_FREQ = 1e6
ISLAND_L = 1e9
# The noise row's channel, whose INT2 terms the deck also takes; the others' INT1 terms set
# the ramp's noise in calibration
ROW_CHANNEL = "d"


def _switch(core, name):
    _, model, params = instance(core, name, "integrator")
    if model.lower() != "tgate" or not {"wn", "wp"} <= set(params):
        raise BlockError(f"{name} in integrator.sp is no tgate with wn and wp")
    return f"tgate wn={params['wn']} wp={params['wp']}"


def noise_deck(runner, netlist_text, units, start):
    """`.noise` of each amplifier in the loops that CDS samples.

    Every channel: INT1 integrating, the noise left across CI. Channel D also: V1 and V1 less
    CI (which C2 samples with V1), INT2 integrating (across CI), and OTA2 clamped in unity gain
    with C1, C2D and C4 on X2 and the pin on its output. Once: OTA1 clamped with only X1's
    parasitics. A copy of the core's X node with the clamp open and a 1e9 H feedback gives the
    island's own capacitance (amplifier input, open switches and wiring).
    """
    vag = wholechip.VAG
    ports = _ota(netlist_text, runner.netlist)
    _, core = subckt(read_cell(CELLS / "integrator.sp"), "integrator", "integrator.sp")
    channel_switch = {c: _switch(core, f"xsx{c}") for c in CHANNELS}
    output_switch = {c: _switch(core, f"xsv{c}") for c in CHANNELS}
    clamp_switch = _switch(core, "xclamp")
    ci = {c: cap_size(CELLS / "integrator.sp", "integrator", f"xci{c}")[2:] for c in CHANNELS}
    c3 = {c: cap_size(CELLS / "flip_hold.sp", "flip_hold", f"xc3{c}")[2:] for c in CHANNELS}
    c2 = {c: cap_size(CELLS / "branches.sp", "branches", f"xc2{c}")[2:] for c in CHANNELS}
    _, _, w1, l1 = cap_size(CELLS / "branches.sp", "branches", "xc1")
    _, _, w4, l4 = cap_size(CELLS / "branches.sp", "branches", "xc4")
    # Each DAC with its top plate on X1: the five caps and the top plate's own load
    dac_text = read_cell(CELLS / "trim_dac.sp")
    dac_ports, dac_probe = probe(dac_text, "trim_dac", "trim_dac_top", ["top"], str(CELLS / "trim_dac.sp"))

    def cap(name, top, bottom, size):
        return f"{name} {top} {bottom} cap_cmim w={size[0]} l={size[1]}"

    def x2_loads(tag, x, out):
        # C1, C2D and C4 on X2 with its wire, and the pin on the output
        return [cap(f"xc1{tag}", x, "vag", (w1, l1)), cap(f"xc2{tag}", x, "vag", c2[ROW_CHANNEL]),
                cap(f"xc4{tag}", x, "vag", (w4, l4)), f"cwx{tag} {x} 0 {WIRE_F:g}",
                f"rpin{tag} {out} pin{tag} 500 noisy=0", f"cpin{tag} pin{tag} 0 4p"]

    def open_switches(x, closed=None):
        # Load X with the open near-plate switches of the other channels
        return [f"xoff{k}_{x} {x} vag 0 vdd vdd 0 {channel_switch[k]}" for k in CHANNELS if k != closed]

    lines = [runner.head("Amplifier noise in the integrating and clamp loops of every channel", ["trim_dac"]),
             dac_probe,
             _supplies(), _bias_line(netlist_text, runner.netlist),
             f"vag vag 0 {vag}", f"vtr vtr 0 {vag}"]
    loops = []
    for c in CHANNELS:
        fixed = {"vag": "vag", "x1": f"x1{c}"}
        fixed.update({p: "vtr" for p in dac_ports if re.fullmatch(r"b\d", p)})
        dac_map = switches_open(dac_ports, fixed)
        dac_map["top"] = f"x1{c}"
        lines += [f"* Channel {c.upper()}: INT1 integrating, CI out to X1, C3 and the DAC on X1, C2 on V1",
                  f"vin1{c} inp1{c} 0 dc {vag} ac 1",
                  _ota_line(f"xota1{c}", ports, f"inp1{c}", f"x1{c}", f"o1{c}"),
                  f"xsx1{c} x1{c} cx1{c} vdd 0 vdd 0 {channel_switch[c]}",
                  cap(f"xci1{c}", f"cx1{c}", f"cy1{c}", ci[c]),
                  f"xsv1{c} cy1{c} o1{c} vdd 0 vdd 0 {output_switch[c]}",
                  f"rdc1{c} o1{c} x1{c} {NOISE_DC_FEEDBACK_OHM:g} noisy=0",
                  cap(f"xc31{c}", f"x1{c}", "vag", c3[c]),
                  connect(f"xdac1{c}", dac_ports + ["top"], dac_map, "trim_dac_top", f"cu={units[c]:.6g}"),
                  f"cwx1{c} x1{c} 0 {WIRE_F:g}",
                  cap(f"xc21{c}", f"o1{c}", "vag", c2[c]),
                  f"cwo1{c} o1{c} 0 {WIRE_F:g}"]
        lines += open_switches(f"x1{c}", c)
        loops.append(f"xota1{c}")
        if c != ROW_CHANNEL:
            continue
        lines += ["* V1 less what CI keeps: X1 and the two switches, which C2 samples with V1",
                  f"bd1{c} d1{c} 0 v=v(o1{c})-v(cy1{c})+v(cx1{c})",
                  f"* Channel {c.upper()}: INT2 integrating, CI out to X2, C1, C2, C4 on X2, the pin and C3 on VO",
                  f"vin2{c} inp2{c} 0 dc {vag} ac 1",
                  _ota_line(f"xota2{c}", ports, f"inp2{c}", f"x2{c}", f"a2{c}"),
                  f"vinj{c} a2b{c} a2{c} dc 0 ac 0",
                  f"iinj{c} 0 a2{c} dc 0 ac 0",
                  f"xsx2{c} x2{c} cx2{c} vdd 0 vdd 0 {channel_switch[c]}",
                  cap(f"xci2{c}", f"cx2{c}", f"cy2{c}", ci[c]),
                  f"xsv2{c} cy2{c} a2b{c} vdd 0 vdd 0 {output_switch[c]}",
                  f"rdc2{c} a2b{c} x2{c} {NOISE_DC_FEEDBACK_OHM:g} noisy=0",
                  *x2_loads(f"2{c}", f"x2{c}", f"a2b{c}"),
                  cap(f"xc32{c}", f"a2b{c}", "vag", c3[c]),
                  f"cwo2{c} a2b{c} 0 {WIRE_F:g}",
                  f"* Channel {c.upper()}: OTA2 clamped through the clamp switch, X2's island with C1, C2, C4",
                  f"vink{c} inpk{c} 0 dc {vag} ac 1",
                  _ota_line(f"xotak{c}", ports, f"inpk{c}", f"xk{c}", f"ok{c}"),
                  f"xclk{c} ok{c} xk{c} vdd 0 vdd 0 {clamp_switch}",
                  *x2_loads(f"k{c}", f"xk{c}", f"ok{c}"),
                  f"cwok{c} ok{c} 0 {WIRE_F:g}"]
        lines += open_switches(f"x2{c}", c) + open_switches(f"xk{c}")
        loops += [f"xota2{c}", f"xotak{c}"]

    lines += ["* OTA1 clamped: X1 holds only its parasitics while C3's X1 switch is open",
              f"vinq inpq 0 dc {vag} ac 1",
              _ota_line("xotaq", ports, "inpq", "xq", "oq"),
              f"xclq oq xq vdd 0 vdd 0 {clamp_switch}",
              f"cwxq xq 0 {WIRE_F:g}", f"cwoq oq 0 {WIRE_F:g}",
              "* X's island alone: clamp open, DC feedback through a choke, a current into X",
              f"vinp inpp 0 dc {vag}",
              _ota_line("xotap", ports, "inpp", "xp", "op"),
              f"xclp op xp 0 vdd vdd 0 {clamp_switch}",
              f"lfb op xp {ISLAND_L:g}",
              f"cwxp xp 0 {WIRE_F:g}", f"cwop op 0 {WIRE_F:g}",
              "ip 0 xp dc 0 ac 0"]
    lines += open_switches("xq") + open_switches("xp")
    loops += ["xotaq", "xotap"]

    # No KLU here: it breaks .noise
    control = [".control", "set numdgt=12", "set units=degrees"]
    outputs = []
    for c in CHANNELS:
        outputs.append((f"ci1{c}", f"v(cy1{c},cx1{c})", f"vin1{c}"))
    c = ROW_CHANNEL
    outputs += [(f"v1{c}", f"v(o1{c})", f"vin1{c}"), (f"d1{c}", f"v(d1{c})", f"vin1{c}"),
                (f"ci2{c}", f"v(cy2{c},cx2{c})", f"vin2{c}"), (f"x2k{c}", f"v(xk{c})", f"vink{c}")]
    outputs.append(("x1k", "v(xq)", "vinq"))
    plot = 0
    for name, node, source in outputs:
        # Each noise analysis makes two plots: the spectra, then the integrated totals
        control += [f"noise {node} {source} dec 20 {NOISE_FSTART:g} {NOISE_FSTOP:g}",
                    f"setplot noise{plot + 1}", f"wrdata noise_{name}.txt onoise_spectrum",
                    f"setplot noise{plot + 2}", f"let {name}_total = onoise_total", f"print {name}_total"]
        plot += 2
    # Silence every loop's input before the two AC analyses
    control += [f"alter {source} acmag=0" for source in sorted({source for _, _, source in outputs})]
    control += ["alter ip acmag=1", f"ac lin 1 {ISLAND_FREQ:g} {ISLAND_FREQ:g}",
                f"let island_f = imag(1/v(xp))/(2*pi*{ISLAND_FREQ:g})", "print island_f", "alter ip acmag=0",
                # Middlebrook's two injections on channel D's INT2, as in benches/stab.sp
                "alter vinjd acmag=1", "ac dec 40 1k 1g", "let tv = -v(a2d)/v(a2bd)", "set vplot = $curplot",
                "alter vinjd acmag=0", "alter iinjd acmag=1", "ac dec 40 1k 1g", "alter iinjd acmag=0",
                "let ib = -i(vinjd)", "let ti = -(1 - ib)/ib",
                "let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)",
                "let tdb = db(t)", "let tph = ph(t)",
                "meas ac ugb2 when tdb=0", "meas ac ph2 find tph at=ugb2",
                "print ugb2 ph2",
                "rusage totiter", ".endc", ".end"]
    # Every analysis solves its own operating point. Start every loop from the OTA deck's
    # operating point, from which Newton's method converges at once (ten times cheaper here than
    # gmin stepping, which ngspice still falls back to)
    guess = {name: value for name, value in start.items() if not name.startswith("xota.")}
    for loop in loops:
        guess.update({name.replace("xota.", f"{loop}.", 1): value for name, value in start.items()
                      if name.startswith("xota.")})
    for c in CHANNELS:
        guess.update({f"{node}{c}": vag for node in ("x1", "cx1", "cy1", "o1")})
    guess.update({f"{node}{ROW_CHANNEL}": vag for node in ("x2", "cx2", "cy2", "a2", "a2b", "xk", "ok")})
    guess.update({node: vag for node in ("xq", "oq", "xp", "op")})
    lines.append(".nodeset " + " ".join(f"v({name})={value:.6g}" for name, value in sorted(guess.items())))
    text = "\n".join(lines + control) + "\n"
    output = runner.run("noise", text)
    names = [f"{name}_total" for name, _, _ in outputs]
    values = read_values(output, names + ["island_f", "ugb2", "ph2"], "noise deck")
    variance = {}
    for name, _, _ in outputs:
        freq, waves = wholechip.read_wrdata(runner.folder / f"noise_{name}.txt", ["onoise_spectrum"], rising=True)
        density = waves["onoise_spectrum"]
        check_spectrum(freq, density, name)
        if not (math.isclose(freq[0], NOISE_FSTART, rel_tol=1e-6) and math.isclose(freq[-1], NOISE_FSTOP, rel_tol=1e-6)):
            raise BlockError(f"{name} noise spectrum spans {freq[0]:g} to {freq[-1]:g} Hz")
        total = values[f"{name}_total"]
        if not total > 0:
            raise BlockError(f"{name}: total output noise {total:g} V is not positive")
        # ngspice's total against the printed spectrum, integrated piece by piece in log-log
        check = integrate_power(freq, density ** 2)
        if not math.isclose(check, total ** 2, rel_tol=0.05):
            raise BlockError(f"{name}: ngspice's total noise {total ** 2:.4g} V^2 disagrees with its spectrum "
                             f"{check:.4g} V^2")
        variance[name] = total ** 2
    if not 0 < values["island_f"] < 1e-12:
        raise BlockError(f"X's island reads {values['island_f']:g} F")
    terms = {c: {"int1_v2": variance[f"ci1{c}"]} for c in CHANNELS}
    c = ROW_CHANNEL
    # Covariance of what CI keeps and the rest of V1, from V1's variance and its two parts
    cross = 0.5 * (variance[f"v1{c}"] - variance[f"ci1{c}"] - variance[f"d1{c}"])
    if abs(cross) > 1.05 * math.sqrt(variance[f"ci1{c}"] * variance[f"d1{c}"]):
        raise BlockError(f"channel {c}: V1's noise {variance[f'v1{c}']:.4g} V^2 does not split into CI's and "
                         f"the rest's ({variance[f'ci1{c}']:.4g} and {variance[f'd1{c}']:.4g} V^2)")
    terms[c].update({"x1_v2": variance[f"d1{c}"], "x1_ci1_v2": cross, "int2_v2": variance[f"ci2{c}"],
                     "clamp2_v2": variance[f"x2k{c}"]})
    return {"noise_terms": terms, "clamp1_v2": variance["x1k"], "island_f": values["island_f"],
            "ota_ugb_hz": values["ugb2"], "_int2_phase_deg": values["ph2"]}


def integrate_power(freq, psd):
    """Integral of a power spectrum taken as a power law between neighbouring points."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    total = 0.0
    for f0, f1, s0, s1 in zip(freq[:-1], freq[1:], psd[:-1], psd[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


# ---------------------------------------------------------------------------------------------
# Trim DAC steps

def dac_schedule(p2_ns=P2_NS, p1_ns=P1_NS, clock_ns=CLOCK_NS, late_ns=LATE_NS, start_ns=RESET_NS,
                 stagger_ns=STAGGER_NS, channels=CHANNELS):
    """Frames of the DAC deck: label, weight, sign and the instants of their edges in ns.

    Each frame is the chip's P2 of a channel (DAC top reset to VAG through its off switch while
    the bus holds its rest level) then its P1 (top joined to X1 through its on switch while the
    bus steps). The off switch closes a driver delay after the bus takes its rest level, as the
    late tap does; in P1 the on switch closes first and the bus steps a driver delay later, so
    that the top plate is on X1 while the bus steps and no charge has to be kept on a floating
    node by the solver. At the end of P1 the on switch opens with the bus still at its P1 level,
    as in the chip, where the bus moves a clock later.

    The channels share the bus, as in the chip, where each opens its switches in its own slot.
    Where a switch opens, the charge that it leaves on either side depends on how the bus line
    behind the top plate moves under the kick, so each channel's switches open `stagger_ns`
    after the one before, and no channel kicks the bus under another's opening switch.

    V1 is read once a frame, late in P2 before any switch opens, so that a frame's change holds
    all it does, both switches opening included; a last reading closes the last frame. Two
    frames with no code, first and last, give the frame's own change (switch charge and
    leakage), which each code's change is read against. Each positive code is followed by the
    same negative code, so that the bus line stays put from one P1 to the next P2 and steps
    once a frame.
    """
    frames = [("zero1", None, 0)]
    for w in DAC_CODES:
        frames += [(f"p{w}", w, +1), (f"n{w}", w, -1)]
    frames.append(("zero2", None, 0))
    out, edge = [], start_ns
    last = (len(channels) - 1) * stagger_ns
    for label, weight, sign in frames:
        a = edge                              # P2 logic edge: bus to its rest level
        b = a + p2_ns                         # end of P2, the first channel's off switch opens
        c = b + last + clock_ns               # P1 logic edge, a clock after the last one opened
        bus_step = c + late_ns + BUS_AFTER_ON_NS
        d = bus_step + p1_ns                  # end of P1, the first channel's on switch opens
        frame = {"label": label, "weight": weight, "sign": sign, "bus_rest": a, "off_on": a + late_ns,
                 "read": b + late_ns - 3.0, "on_on": c + late_ns, "bus_step": bus_step,
                 "off_off": {ch: b + late_ns + k * stagger_ns for k, ch in enumerate(channels)},
                 "on_off": {ch: d + late_ns + k * stagger_ns for k, ch in enumerate(channels)}}
        out.append(frame)
        edge = d + last + clock_ns
    # The reading that closes the last frame, late in a P2 with no switch opening after it
    end_read = edge + p2_ns + late_ns - 3.0
    return out, end_read


def bus_levels(frame):
    """Logic level (0 or 1) of each bus line in P2 and in P1 of a frame, as blume_logic drives it.

    dac <= code[4:0] & {5{dac_step ^ sign}}: a positive code's bit is low in P2 and high in P1
    (dac_step), a negative code's the reverse.
    """
    p2, p1 = [0] * 5, [0] * 5
    if frame["weight"] is not None:
        line = DAC_LINES[frame["weight"]]
        negative = frame["sign"] < 0
        p2[line] = int(0 ^ negative)
        p1[line] = int(1 ^ negative)
    return p2, p1


def pwl(points, edge_ns=EDGE_NS, segments=1):
    """A PWL text of a waveform given as (time in ns, level[, segments]) steps from a first level.

    Levels are expressions of the deck's parameters ('0', 'vdd', 'vddd'). Each edge takes
    edge_ns, cut into straight pieces (`segments`, or the step's own count), each corner a
    breakpoint of the solver, so that the solver takes the same steps through every edge.
    """
    level = points[0][1]
    parts = [f"0 {{{level}}}"]
    for step in points[1:]:
        t, new = step[0], step[1]
        pieces = step[2] if len(step) > 2 else segments
        if new == level:
            continue
        parts.append(f"{t:.4f}n {{{level}}}")
        for k in range(1, pieces):
            fraction = k / pieces
            parts.append(f"{t + edge_ns * fraction:.4f}n {{({level})+(({new})-({level}))*{fraction:.6f}}}")
        parts.append(f"{t + edge_ns:.4f}n {{{new}}}")
        level = new
    return "pwl(" + " ".join(parts) + ")"


def dac_deck(runner, netlist_text, units, reltol=DAC_RELTOL, p2_ns=P2_NS, p1_ns=P1_NS):
    """Each channel's DAC on the shared bus into its own OTA and CI, all four in the same frames.

    The bus carries one code at a time, so the four channels transfer it together, each into its
    own amplifier; the bus settles to VTRP or VTRN whatever it drives, so the charge that each
    DAC moves is the one it moves in its own slot in the chip. A code's step is V1's change from
    the end of P2 to the end of P1 of its frame, less the same change in the empty frames: it
    keeps what the frame's switches do differently under a code (the off switch opens on a top
    plate whose bus line already sits at VTRN in a negative code), and drops what they do in
    every frame, which is the residual that the calibration measures.
    """
    vag = wholechip.VAG
    vtrp, vtrn = board_level("vtrp_src"), board_level("vtrn_src")
    if not vtrp > vtrn:
        raise BlockError(f"board has VTRP {vtrp} V not above VTRN {vtrn} V")
    ports = _ota(netlist_text, runner.netlist)
    frames, end_read = dac_schedule(p2_ns, p1_ns)
    _, _, wci, lci = cap_size(CELLS / "integrator.sp", "integrator", "xcia")
    dac_ports, _ = subckt(read_cell(CELLS / "trim_dac.sp"), "trim_dac", str(CELLS / "trim_dac.sp"))
    bus_ports, _ = subckt(read_cell(CELLS / "trim_bus.sp"), "trim_bus", str(CELLS / "trim_bus.sp"))
    tg_ports, _ = subckt(netlist_text, "tgate", runner.netlist)

    lines = [runner.head("Trim DAC steps on the shared trim bus, each channel into an OTA with a 4 pF CI",
                         ["trim_dac", "trim_bus"]),
             f".options reltol={reltol:g} trtol={DAC_TRTOL:g}"]
    lines += [f"vdd vdd 0 {{vdd}}", f"vddd vddd 0 {{vddd}}",
              "* Board references through 50 ohm with 100 nF, as in benches/board.inc",
              f"vag_src vag_s 0 {vag}", "rag vag_s vag 50", f"cag vag 0 100n",
              f"vtrp_src vtrp_s 0 {vtrp}", "rtrp vtrp_s vtrp 50", f"ctrp vtrp 0 100n",
              f"vtrn_src vtrn_s 0 {vtrn}", "rtrn vtrn_s vtrn 50", f"ctrn vtrn 0 100n",
              _bias_line(netlist_text, runner.netlist)]

    # Integrator reset, then every DAC's off and on switch as P2 and P1 switch them (3.3 V levels)
    lines.append(f"vrst rst 0 " + pwl([(0, "vdd"), (RESET_NS - 200, "0")]))
    lines.append(f"vrstb rstb 0 " + pwl([(0, "0"), (RESET_NS - 200, "vdd")]))
    for c in CHANNELS:
        off, on = [(0, "0", 1)], [(0, "0", 1)]
        for f in frames:
            off += [(f["off_on"], "vdd", 1), (f["off_off"][c], "0", OFF_OPEN_SEGMENTS)]
            on += [(f["on_on"], "vdd", 1), (f["on_off"][c], "0", ON_OPEN_SEGMENTS)]
        # Reset again for the reading that closes the last frame
        off.append((frames[-1]["on_off"][CHANNELS[-1]] + CLOCK_NS, "vdd", 1))
        lines.append(f"voff_{c} off_{c} 0 " + pwl(off))
        lines.append(f"voffb_{c} offb_{c} 0 " + pwl([(t, "0" if v != "0" else "vdd", n) for t, v, n in off]))
        lines.append(f"von_{c} on_{c} 0 " + pwl(on))
        lines.append(f"vonb_{c} onb_{c} 0 " + pwl([(t, "0" if v != "0" else "vdd", n) for t, v, n in on]))

    # The logic's bus, through the trim_bus cell's level shifters
    for line_index in range(5):
        points = [(0, "0")]
        for f in frames:
            p2, p1 = bus_levels(f)
            points += [(f["bus_rest"], "vddd" if p2[line_index] else "0"),
                       (f["bus_step"], "vddd" if p1[line_index] else "0")]
        lines.append(f"vd{line_index} d{line_index} 0 " + pwl(points))
    bus_map = {f"d{i}": f"d{i}" for i in range(5)}
    bus_map.update({f"b{i}": f"tb{i}" for i in range(5)})
    bus_map.update({"vtrp": "vtrp", "vtrn": "vtrn", "vddd": "vddd", "vdd": "vdd", "vss": "0"})
    lines.append(connect("xbus", bus_ports, bus_map, "trim_bus"))

    for c in CHANNELS:
        lines.append(f"* Channel {c.upper()}: its DAC into an OTA with CI, held reset until the frames start")
        lines.append(_ota_line(f"xota_{c}", ports, "vag", f"x_{c}", f"v1_{c}"))
        lines.append(f"xci_{c} x_{c} v1_{c} cap_cmim w={wci} l={lci}")
        lines.append(connect(f"xrst_{c}", tg_ports, {"a": f"x_{c}", "b": f"v1_{c}", "on": "rst", "onb": "rstb",
                                                      "vdd": "vdd", "vss": "0"}, "tgate", "wn=1u wp=2u"))
        lines.append(f"cwx_{c} x_{c} 0 {WIRE_F:g}")
        lines.append(f"cwv_{c} v1_{c} 0 {WIRE_F:g}")
        dac_map = {"x1": f"x_{c}", "vag": "vag", "on": f"on_{c}", "onb": f"onb_{c}", "off": f"off_{c}",
                   "offb": f"offb_{c}",
                   "rst": "rst", "rstb": "rstb", "vdd": "vdd", "vss": "0"}
        dac_map.update({f"b{i}": f"tb{i}" for i in range(5)})
        lines.append(connect(f"xdac_{c}", dac_ports, dac_map, "trim_dac", f"cu={units[c]:.6g}"))

    names = []
    control = [".control", "set numdgt=15", f"tran {TRAN_STEP_NS:g}n {end_read + 10:.1f}n 0 {TRAN_MAX_NS:g}n"]
    reads = [(f["label"], f["read"]) for f in frames] + [("end", end_read)]
    for c in CHANNELS:
        # V1 against VAG, so that meas's seven digits resolve nanovolts
        control.append(f"let dv1_{c} = v(v1_{c}) - v(vag)")
        for label, at in reads:
            name = f"v{c}_{label}"
            names.append(name)
            control.append(f"meas tran {name} find dv1_{c} at={at:.3f}n")
    control += [f"print {name}" for name in names]
    control += ["rusage all", ".endc", ".end"]
    output = runner.run("dac", "\n".join(lines + control) + "\n")
    values = read_values(output, names, "dac deck")
    return dac_steps(values, frames)


def dac_steps(values, frames, channels=CHANNELS):
    """Each code's change of V1 over its frame, less the same change over the frames with no code.

    `values` holds V1 read in each frame's P2 (v<channel>_<label>) and after the last (_end).
    """
    labels = [f["label"] for f in frames] + ["end"]
    result, baselines = {}, {}
    for c in channels:
        missing = [f"v{c}_{label}" for label in labels if f"v{c}_{label}" not in values]
        if missing:
            raise BlockError(f"dac deck: no reading {missing[0]}")
        change = {labels[i]: values[f"v{c}_{labels[i + 1]}"] - values[f"v{c}_{labels[i]}"]
                  for i in range(len(frames))}
        base = 0.5 * (change["zero1"] + change["zero2"])
        baselines[c] = (change["zero1"], change["zero2"])
        result[c] = {"pos": [change[f"p{w}"] - base for w in DAC_CODES],
                     "neg": [change[f"n{w}"] - base for w in DAC_CODES]}
        for key in ("pos", "neg"):
            if not all(math.isfinite(v) for v in result[c][key]):
                raise BlockError(f"dac deck: channel {c} {key} steps are not finite")
    return result, baselines


# ---------------------------------------------------------------------------------------------

def _env_float(env, name):
    try:
        value = float(env[name])
    except (KeyError, TypeError, ValueError):
        raise BlockError(f"{name} is missing or no number: {env.get(name)!r}") from None
    if not math.isfinite(value):
        raise BlockError(f"{name} is {value}")
    return value


def simulate(env, folder):
    """Run the block decks at the corner and sample of `env`; return the model's parameters.

    SI units. ci1, ci2, c2, c3, cu: dicts by channel; c3 is C3 plus its top plate's load; cu is
    each trim_dac instance's cu parameter in cells/blume.sp. dac[channel]["pos"|"neg"]: V1's
    change in one frame from the half unit and bits 1, 2, 4, 8, signs as measured. ota_swing_v:
    [lowest, highest] u swept. runs: each deck with its CPU seconds.
    """
    vdd = _env_float(env, "SIGNOFF_VDD")
    runner = Runner(env, folder)
    netlist_text = Path(runner.netlist).read_text()
    units = dac_units()

    caps = caps_deck(runner)
    u, e, start = ota_dc_deck(runner, vdd, netlist_text)
    poly = fit_error_poly(u, e)
    a0 = local_gain(u, e)
    noise = noise_deck(runner, netlist_text, units, start)
    dac, _ = dac_deck(runner, netlist_text, units)

    result = {
        "ci1": {c: caps[f"ci1_{c}"] for c in CHANNELS},
        "ci2": {c: caps[f"ci2_{c}"] for c in CHANNELS},
        "c1": caps["c1"],
        "c2": {c: caps[f"c2_{c}"] for c in CHANNELS},
        "c3": {c: caps[f"c3_{c}"] for c in CHANNELS},
        "c4": caps["c4"],
        "cu": dict(units),
        "dac": dac,
        "ota_a0": a0,
        "ota_error_poly": poly,
        "ota_swing_v": [float(u[0]), float(u[-1])],
        "noise_terms": noise["noise_terms"],
        "clamp1_v2": noise["clamp1_v2"],
        "island_f": noise["island_f"],
        "ota_ugb_hz": noise["ota_ugb_hz"],
        "operating_point": start,
        "runs": runner.runs,
    }
    _check_finite(result)
    return result


def _check_finite(value, path="result"):
    if isinstance(value, dict):
        for key, inner in value.items():
            if key != "runs" or path != "result":
                _check_finite(inner, f"{path}.{key}")
    elif isinstance(value, (list, tuple)):
        for index, inner in enumerate(value):
            _check_finite(inner, f"{path}[{index}]")
    elif not (isinstance(value, float) and math.isfinite(value)):
        raise BlockError(f"{path} is {value!r}, not a finite float")


if __name__ == "__main__":
    import json
    figures = simulate(os.environ, os.environ.get("SIGNOFF_DIR", "."))
    print(json.dumps(figures, indent=1))
