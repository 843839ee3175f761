#!/usr/bin/env python3
"""OTA2's sampled noise on channel D's CI in a seeded transient"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import wholechip as wc
from model import blocks

CELLS = ROOT / "cells"

# Slot timing of the chip
CLOCK_NS = 62.5
PHASE_CLOCKS = 15
CLAMP_OPEN_NS = PHASE_CLOCKS * CLOCK_NS
P2_START_NS = (PHASE_CLOCKS + 1) * CLOCK_NS
P2_END_NS = P2_START_NS + PHASE_CLOCKS * CLOCK_NS
SLOT_NS = 2 * P2_START_NS
EDGE_NS = 2.0
LATE_NS = blocks.LATE_NS

# Read X just before the clamp opens, and CI once both of its switches are open. The solver's
# step is at most 5 ns, so a wider gap around a reading means a broken record.
X_READ_NS = CLAMP_OPEN_NS - 0.5
CI_READ_NS = 1980.0
READ_GAP_NS = 10.0

# 400 slots read the variance to 7% (one sigma)
SLOTS = 400
SEED = 1

# Independent samples every 5 ns, joined by straight lines, have a one-sided density of
# 2 sigma^2 dt sinc^4(f dt). That is within 0.3 dB of flat up to 20 MHz and 3 dB down at 64 MHz,
# four times the clamp loop's -3 dB frequency (16 MHz at tt) and six times the integrating loop's.
SOURCE_STEP_NS = 5.0
# Where the source's density is read, on the flat part of the input noise
DENSITY_FREQ = 1e6

# Frequency at which CI's voltage over X's gives the island's share of CI in the integrating loop
RATIO_FREQ = 1e5
NOISE_POINTS_PER_DECADE = 40
DC_FEEDBACK_OHM = blocks.NOISE_DC_FEEDBACK_OHM

RESULT_NAME = "noise_transient.json"
RECORD_NAME = "record.txt"
RECORD_COLUMNS = ["time", "vci", "vx"]


class NoiseCheckError(wc.BenchError):
    pass


# ---------------------------------------------------------------------------------------------
# Circuit

def sizes():
    """Capacitor and switch sizes of channel D's path through INT2, as drawn in the cells."""
    found = {}
    for key, path, cell, name in (("ci", "integrator.sp", "integrator", "xcid"),
                                  ("c1", "branches.sp", "branches", "xc1"),
                                  ("c2d", "branches.sp", "branches", "xc2d"),
                                  ("c4", "branches.sp", "branches", "xc4"),
                                  ("c3d", "flip_hold.sp", "flip_hold", "xc3d")):
        _, _, w, l = blocks.cap_size(CELLS / path, cell, name)
        found[key] = f"cap_cmim w={w} l={l}"
    for key, path, cell, name in (("clamp", "integrator.sp", "integrator", "xclamp"),
                                  ("near", "integrator.sp", "integrator", "xsxd"),
                                  ("far", "integrator.sp", "integrator", "xsvd"),
                                  ("hold", "flip_hold.sp", "flip_hold", "xs3od")):
        _, body = blocks.subckt(blocks.read_cell(CELLS / path), cell, path)
        _, model, params = blocks.instance(body, name, cell)
        if model.lower() != "tgate" or not {"wn", "wp"} <= set(params):
            raise NoiseCheckError(f"{name} in {path} is no tgate with wn and wp")
        found[key] = f"wn={params['wn']} wp={params['wp']}"
    return found


def circuit(netlist_text, netlist_path, size, controls):
    """OTA2 with channel D's CI and branches. controls maps clamp, near and far to a node pair."""
    ota_ports, _ = blocks.subckt(netlist_text, "ota", netlist_path)
    gate_ports, _ = blocks.subckt(netlist_text, "tgate", netlist_path)

    def switch(name, a, b, control, kind):
        on, off = controls[control]
        mapping = {"a": a, "b": b, "on": on, "onb": off, "vdd": "vdd", "vss": "0"}
        return blocks.connect(name, gate_ports, mapping, "tgate", size[kind])

    return [
        "vdd vdd 0 {vdd}",
        blocks._bias_line(netlist_text, netlist_path),
        f"vag vag 0 {wc.VAG}",
        blocks._ota_line("xota", ota_ports, "inp", "x", "out"),
        "* Clamp from the output to X",
        switch("xclamp", "out", "x", "clamp", "clamp"),
        "* Channel D's CI behind its near and far switches",
        switch("xsnear", "x", "cx", "near", "near"),
        f"xci cx cy {size['ci']}",
        switch("xsfar", "cy", "out", "far", "far"),
        "* C1, C2D and C4 on X with their far plates at VAG, and X's wire load",
        f"xc1 x vag {size['c1']}",
        f"xc2d x vag {size['c2d']}",
        f"xc4 x vag {size['c4']}",
        f"cwx x 0 {blocks.WIRE_F:g}",
        "* Output pin, and C3D sampling the output in P2",
        "rpin out pin 500 noisy=0",
        "cpin pin 0 4p",
        switch("xs3od", "out", "c3t", "far", "hold"),
        f"xc3d c3t vag {size['c3d']}",
        f"cwo out 0 {blocks.WIRE_F:g}",
    ]


def noise_deck(header, netlist, kind):
    """.noise of one loop: at 1 MHz component by component, then over the model's band."""
    netlist_text = Path(netlist).read_text()
    size = sizes()
    on, off = ("vdd", "0"), ("0", "vdd")
    if kind == "clamp":
        controls = {"clamp": on, "near": off, "far": off}
        output = "v(x)"
    elif kind == "integrate":
        controls = {"clamp": off, "near": on, "far": on}
        output = "v(cy,cx)"
    else:
        raise NoiseCheckError(f"no noise deck {kind}")
    lines = [f"* OTA2 noise in the {kind} loop of channel D",
             f".include {header}", f".include {netlist}",
             "* Test source in series with the OTA's input, where the transient injects its noise",
             "vn inp vag dc 0 ac 1"]
    lines += circuit(netlist_text, netlist, size, controls)
    if kind == "integrate":
        lines.append(f"rdc out x {DC_FEEDBACK_OHM:g} noisy=0")
        # Capacitors alone, for the island's share of CI
        for name in ("ci", "c1", "c2d", "c4"):
            lines += [f"vcap_{name} tcap_{name} 0 dc 0 ac 0", f"xcap_{name} tcap_{name} 0 {size[name]}"]

    # No KLU: it breaks .noise. A noise sweep makes a spectra plot and a totals plot, a single
    # frequency only the first.
    control = [".control", "set numdgt=12",
               f"noise {output} vn lin 1 {DENSITY_FREQ:g} {DENSITY_FREQ:g} 1",
               "echo == at 1 MHz", "print all", "echo == end",
               f"noise {output} vn dec {NOISE_POINTS_PER_DECADE} {blocks.NOISE_FSTART:g} {blocks.NOISE_FSTOP:g} 1",
               "setplot noise2", f"wrdata noise_{kind}.txt onoise_spectrum inoise_spectrum",
               "setplot noise3", "echo == totals", "print all", "echo == end"]
    if kind == "integrate":
        control += ["alter vn acmag=0"] + [f"alter vcap_{name} acmag=1" for name in ("ci", "c1", "c2d", "c4")]
        control += [f"ac lin 1 {RATIO_FREQ:g} {RATIO_FREQ:g}"]
        control += [f"let cap_{name} = imag(-i(vcap_{name}))/(2*pi*{RATIO_FREQ:g})" for name in ("ci", "c1", "c2d", "c4")]
        control += ["print cap_ci cap_c1 cap_c2d cap_c4",
                    "alter vn acmag=1"] + [f"alter vcap_{name} acmag=0" for name in ("ci", "c1", "c2d", "c4")]
        control += [f"ac lin 1 {RATIO_FREQ:g} {RATIO_FREQ:g}",
                    "let island_share = mag(v(cy) - v(cx))/mag(v(x))", "print island_share"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def pulse(name, node, level, delay_ns, width_ns):
    """A control in every slot: level (high or low) from delay for width, the other level elsewhere."""
    first, second = ("0", "{vdd}") if level == "high" else ("{vdd}", "0")
    return (f"{name} {node} 0 pulse({first} {second} {delay_ns:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
            f"{width_ns - EDGE_NS:g}n {SLOT_NS:g}n)")


def transient_deck(header, netlist, slots, step_ns, source_file, record):
    netlist_text = Path(netlist).read_text()
    controls = {"clamp": ("kon", "koff"), "near": ("non", "noff"), "far": ("fon", "foff")}
    stop_ns = (slots + 1) * SLOT_NS
    lines = ["* OTA2's sampled noise on channel D's CI with a seeded source at its input",
             f".include {header}", f".include {netlist}",
             f".include {source_file}"]
    lines += circuit(netlist_text, netlist, sizes(), controls)
    # The clamp closes as the slot starts, so its controls are written as the open interval
    open_ns = SLOT_NS - CLAMP_OPEN_NS
    p2_ns = P2_END_NS - P2_START_NS
    lines += ["* Phase controls of every slot",
              pulse("vkon", "kon", "low", CLAMP_OPEN_NS, open_ns),
              pulse("vkoff", "koff", "high", CLAMP_OPEN_NS, open_ns),
              pulse("vnon", "non", "high", P2_START_NS, p2_ns),
              pulse("vnoff", "noff", "low", P2_START_NS, p2_ns),
              pulse("vfon", "fon", "high", P2_START_NS + LATE_NS, p2_ns),
              pulse("vfoff", "foff", "low", P2_START_NS + LATE_NS, p2_ns),
              f".ic v(cx)={wc.VAG} v(cy)={wc.VAG}",
              ".save v(cx) v(cy) v(x)",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"tran {step_ns / 5:g}n {stop_ns / 1000:g}u 0 {step_ns:g}n",
              "let vci = v(cy) - v(cx)",
              "let vx = v(x)",
              f"wrdata {record} vci vx",
              "rusage all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def source_samples(seed, slots, step_ns, sigma):
    """Seeded Gaussian samples on the source grid, covering every slot and the warm-up slot."""
    count = int(math.ceil((slots + 1) * SLOT_NS / step_ns)) + 2
    return sigma * np.random.default_rng(seed).standard_normal(count)


def source_text(samples, step_ns):
    pairs = [f"{k * step_ns:g}n {v:.5e}" for k, v in enumerate(samples)]
    lines = ["* Seeded white noise in series with the OTA's input", "vnoise inp vag pwl("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# Running ngspice

def run_all(folder, decks):
    """Run each named deck in its own ngspice, at most two at a time; return logs and CPU seconds."""
    folder = Path(folder)
    wc.write_spiceinit(folder)
    pending = list(decks.items())
    running, logs, cpu = {}, {}, {}
    try:
        while pending or running:
            while pending and len(running) < 2:
                name, text = pending.pop(0)
                (folder / f"{name}.sp").write_text(text)
                handle = open(folder / f"{name}.log", "w")
                print(f"running ngspice on {name}.sp", flush=True)
                process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                           stderr=subprocess.STDOUT)
                running[process.pid] = (name, process, handle)

            # Wait for either run, with its own CPU time
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            name, process, handle = running.pop(pid)
            handle.close()
            process.returncode = os.waitstatus_to_exitcode(status)
            cpu[name] = usage.ru_utime + usage.ru_stime
            text = (folder / f"{name}.log").read_text(errors="replace")
            blocks.check_log(text, process.returncode, f"{folder / name}.sp (see {folder / name}.log)")
            logs[name] = text
            print(f"{name}: {cpu[name]:.1f} s of CPU", flush=True)
    finally:
        for name, process, handle in running.values():
            process.kill()
            process.wait()
            handle.close()
    return logs, cpu


# ---------------------------------------------------------------------------------------------
# Reading .noise

def section(text, title):
    """Lines printed between 'echo == title' and the next 'echo == end'."""
    match = re.search(rf"^== {re.escape(title)}\s*$(.*?)^== end\s*$", text, re.M | re.S)
    if not match:
        raise NoiseCheckError(f"no '{title}' section in the noise log")
    return match.group(1).splitlines()


def printed(lines, name):
    """The one value printed as 'name = value' among lines."""
    found = [line.split("=", 1)[1].strip() for line in lines if line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise NoiseCheckError(f"{len(found)} values of {name} in the noise log, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise NoiseCheckError(f"garbled value of {name}: {found[0]!r}") from None
    if not (math.isfinite(value) and value > 0):
        raise NoiseCheckError(f"{name} is {value}")
    return value


def contributions(lines, prefix, total_name):
    """Each noise generator's power under prefix, and the printed total's.

    ngspice prints every generator of a device and also a line for the whole device. For
    OSDI devices the latter is not the sum of the former, so it is dropped and the generators
    are added up.
    """
    values, total = {}, None
    for line in lines:
        match = re.match(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, text = match.groups()
        if name != total_name and not name.startswith(prefix):
            continue
        try:
            value = float(text)
        except ValueError:
            raise NoiseCheckError(f"garbled noise figure {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseCheckError(f"noise figure {name} is {value}")
        if name == total_name:
            total = value
        else:
            values.setdefault(name[len(prefix):], []).append(value)
    if total is None or not values:
        raise NoiseCheckError(f"no {prefix} figures or no {total_name} in the noise log")
    generators = {}
    for name in values:
        if any(other.startswith(name + "_") or other.startswith(name + " ") for other in values):
            continue
        generators[name] = sum(v * v for v in values[name])
    power = sum(generators.values())
    if not math.isclose(power, total * total, rel_tol=0.01):
        raise NoiseCheckError(f"{prefix} generators add up to {power:.4g} V^2 against {total ** 2:.4g} V^2 "
                              f"in {total_name}")
    return generators, total * total


# Instances of the loop decks and the group each one's noise is booked to
GROUPS = {"xota": "ota", "xbias": "bias",
          "xclamp": "switches", "xsnear": "switches", "xsfar": "switches", "xs3od": "switches",
          "xci": "capacitors", "xc1": "capacitors", "xc2d": "capacitors", "xc4": "capacitors", "xc3d": "capacitors",
          "xcap_ci": "capacitors", "xcap_c1": "capacitors", "xcap_c2d": "capacitors", "xcap_c4": "capacitors"}


def by_group(generators):
    """Noise power by group, from generator names such as n.xota.xin1.nsg13_hv_nmos_idid."""
    groups = {}
    for name, power in generators.items():
        parts = name.split(".")
        if len(parts) < 3 or parts[1] not in GROUPS:
            raise NoiseCheckError(f"noise generator {name!r} belongs to no known instance")
        group = GROUPS[parts[1]]
        groups[group] = groups.get(group, 0.0) + power
    return groups


def loop_noise(text, folder, kind):
    """Total and grouped noise of one loop over the band, the OTA's own input density at 1 MHz,
    and the loop's gain from the input source."""
    lines = section(text, "at 1 MHz")
    at_1mhz, output_power = contributions(lines, "onoise_", "onoise_spectrum")
    # Refer the generators at the output to the input source through the loop's gain
    all_density = printed(lines, "inoise_spectrum") ** 2
    ota_density = by_group(at_1mhz)["ota"] * all_density / output_power
    totals, total = contributions(section(text, "totals"), "onoise_total_", "onoise_total")
    freq, waves = wc.read_wrdata(Path(folder) / f"noise_{kind}.txt", ["onoise", "inoise"], rows=3)
    onoise, inoise = waves["onoise"], waves["inoise"]
    blocks.check_spectrum(freq, onoise, f"{kind} loop output")
    blocks.check_spectrum(freq, inoise, f"{kind} loop input")
    if not (math.isclose(freq[0], blocks.NOISE_FSTART, rel_tol=1e-6) and math.isclose(freq[-1], blocks.NOISE_FSTOP, rel_tol=1e-6)):
        raise NoiseCheckError(f"{kind} loop noise spans {freq[0]:g} to {freq[-1]:g} Hz")
    return {"total_v2": total, "groups_v2": by_group(totals), "ota_density_v2hz": ota_density,
            "all_density_v2hz": all_density, "freq": freq, "gain2": (onoise / inoise) ** 2}


def source_variance(freq, gain2, density, step_s):
    """Variance that the interpolated source leaves at a loop's output; a step of 0 is white."""
    freq = np.asarray(freq, dtype=float)
    decades = math.log10(freq[-1] / freq[0])
    fine = np.logspace(math.log10(freq[0]), math.log10(freq[-1]), int(round(4000 * decades)) + 1)
    gain = np.exp(np.interp(np.log(fine), np.log(freq), np.log(gain2)))
    shaped = density * gain * np.sinc(fine * step_s) ** 4
    return float(np.trapezoid(shaped, fine))


def bandwidth(freq, gain2):
    """First frequency at which a loop's power gain falls to half its value at the sweep's start."""
    below = np.nonzero(np.asarray(gain2) < 0.5 * gain2[0])[0]
    if below.size == 0:
        raise NoiseCheckError("the loop's gain never falls to half within the sweep")
    return float(freq[below[0]])


# ---------------------------------------------------------------------------------------------
# Reading the transient

def read_times(slots):
    """Reading instants in seconds of every slot: X before the clamp opens, CI after P2."""
    starts = np.arange(slots + 1) * SLOT_NS
    return {"x": (starts + X_READ_NS) * 1e-9, "ci": (starts + CI_READ_NS) * 1e-9}


def read_record(path, slots):
    """CI's voltage after every slot and X as its clamp opens, from ngspice's wrdata."""
    path = Path(path)
    if not path.is_file():
        raise NoiseCheckError(f"no transient record {path}")
    with open(path) as handle:
        head = handle.readline().split()
        if head != RECORD_COLUMNS:
            raise NoiseCheckError(f"{path} starts with {head}, not the columns {RECORD_COLUMNS}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise NoiseCheckError(f"garbled line in {path}: {error}") from None
    if data.shape[1] != len(RECORD_COLUMNS) or data.shape[0] < 2:
        raise NoiseCheckError(f"{path} has shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise NoiseCheckError(f"{path} holds values that are not finite")
    times = data[:, 0]
    if np.any(np.diff(times) <= 0):
        raise NoiseCheckError(f"time does not rise through {path}")
    wanted = read_times(slots)
    last = max(float(t[-1]) for t in wanted.values())
    if times[-1] < last:
        raise NoiseCheckError(f"{path} ends at {times[-1] * 1e6:.3f} us, before the last reading at "
                              f"{last * 1e6:.3f} us: truncated record")
    for instants in wanted.values():
        after = np.searchsorted(times, instants)
        gaps = times[after] - times[np.maximum(after - 1, 0)]
        if np.any(gaps > READ_GAP_NS * 1e-9):
            worst = int(np.argmax(gaps))
            raise NoiseCheckError(f"{path} has a gap of {gaps[worst] * 1e9:.1f} ns at the reading at "
                                  f"{instants[worst] * 1e6:.3f} us")
    return {"ci": np.interp(wanted["ci"], times, data[:, 1]), "x": np.interp(wanted["x"], times, data[:, 2])}


def variance(values):
    """Sample variance and its standard error for independent Gaussian values."""
    values = np.asarray(values, dtype=float)
    if values.size < 10:
        raise NoiseCheckError(f"only {values.size} values for a variance")
    var = float(np.var(values, ddof=1))
    return var, var * math.sqrt(2.0 / (values.size - 1))


def fitted_share(changes, samples):
    """The island's share of CI as each slot's change regressed on X's clamp sample, and its
    standard error. The change falls as the sample rises, so the share is the negated slope."""
    changes = np.asarray(changes, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if changes.shape != samples.shape or changes.size < 10:
        raise NoiseCheckError(f"{changes.size} changes against {samples.size} samples of X")
    centred = samples - samples.mean()
    slope = float(np.sum(centred * (changes - changes.mean())) / np.sum(centred * centred))
    residual = changes - changes.mean() - slope * centred
    error = math.sqrt(np.sum(residual * residual) / (changes.size - 2) / np.sum(centred * centred))
    return -slope, error


def increments(readings):
    """CI's change in every slot after the first, with its mean, variance and lag-one correlation."""
    steps = np.diff(np.asarray(readings, dtype=float))
    var, error = variance(steps)
    centred = steps - steps.mean()
    lag = float(np.sum(centred[1:] * centred[:-1]) / np.sum(centred * centred))
    return {"count": int(steps.size), "mean_v": float(steps.mean()), "var_v2": var, "error_v2": error, "lag1": lag}


# ---------------------------------------------------------------------------------------------
# A model run's terms

def model_terms(folder):
    """Channel D's clamp and integrating terms of INT2 from a model run's noise_terms.json."""
    path = Path(folder) / "noise_terms.json"
    if not path.is_file():
        raise NoiseCheckError(f"no noise_terms.json in the model run {folder}")
    try:
        data = json.loads(path.read_text())
        terms = data["terms"]["d"]
        result = {key: float(terms[key]) for key in ("int2_clamp_v2", "int2_ota_v2")}
    except (ValueError, KeyError, TypeError) as error:
        raise NoiseCheckError(f"garbled {path}: it needs numbers at terms.d.int2_clamp_v2 and "
                              f"terms.d.int2_ota_v2 ({type(error).__name__}: {error})") from None
    for key, value in result.items():
        if not (math.isfinite(value) and value > 0):
            raise NoiseCheckError(f"{path}: terms.d.{key} is {value}")
    return result


# ---------------------------------------------------------------------------------------------

def simulate(env, slots, seed):
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    # Run both loops' .noise
    print("noise check: .noise of the clamp and integrating loops", flush=True)
    logs, cpu = run_all(folder, {kind: noise_deck(header, netlist, kind) for kind in ("clamp", "integrate")})
    clamp = loop_noise(logs["clamp"], folder, "clamp")
    integrate = loop_noise(logs["integrate"], folder, "integrate")
    values = blocks.read_values(logs["integrate"], ["cap_ci", "cap_c1", "cap_c2d", "cap_c4", "island_share"],
                                "integrating noise deck")
    share = values["island_share"]
    if not 0.1 < share < 2:
        raise NoiseCheckError(f"the island's share of CI reads {share:g}")

    # Size the source from the OTA's own generators at 1 MHz, referred to its input
    density = integrate["ota_density_v2hz"]
    step_s = SOURCE_STEP_NS * 1e-9
    samples = source_samples(seed, slots, SOURCE_STEP_NS, math.sqrt(density / (2 * step_s)))
    decks = {}
    for name, scale in (("transient", 1.0), ("quiet", 0.0)):
        source = folder / f"{name}_source.inc"
        source.write_text(source_text(scale * samples, SOURCE_STEP_NS))
        decks[name] = transient_deck(header, netlist, slots, SOURCE_STEP_NS, source, f"{name}_{RECORD_NAME}")

    # Run the transient beside a noiseless copy on the same source grid
    print(f"noise check: transient of {slots} slots after one warm-up slot, seed {seed}, "
          f"{math.sqrt(density) * 1e9:.2f} nV/rtHz every {SOURCE_STEP_NS:g} ns, and the same at zero", flush=True)
    logs_tran, cpu_tran = run_all(folder, decks)
    for name in decks:
        wc.report_cost(logs_tran[name], folder / f"{name}.sp")
    cpu.update(cpu_tran)
    noisy = read_record(folder / f"transient_{RECORD_NAME}", slots)
    quiet = read_record(folder / f"quiet_{RECORD_NAME}", slots)

    # Read the slot's variance against the noiseless run. Split it with X's sample as the clamp
    # opens: the island carries that sample onto CI, and the rest is the integrating phase's.
    ci = noisy["ci"] - quiet["ci"]
    x = (noisy["x"] - quiet["x"])[1:]
    measured = increments(ci)
    clamp_part, clamp_error = variance(share * x)
    int_part, int_error = variance(np.diff(ci) + share * x)
    fitted, fitted_error = fitted_share(np.diff(ci), x)

    # The model's way: X's variance in the clamp loop times the island's share squared, plus the
    # variance across CI in the integrating loop
    white = {"clamp_v2": share ** 2 * source_variance(clamp["freq"], clamp["gain2"], density, 0.0),
             "int_v2": source_variance(integrate["freq"], integrate["gain2"], density, 0.0)}
    result = {
        "corner": env.get("SIGNOFF_CORNER"), "slots": slots, "seed": seed, "source_step_ns": SOURCE_STEP_NS,
        "density_v2hz": density, "density_all_v2hz": integrate["all_density_v2hz"],
        "density_clamp_v2hz": clamp["ota_density_v2hz"],
        "caps_f": {key[4:]: values[key] for key in ("cap_ci", "cap_c1", "cap_c2d", "cap_c4")},
        "island_share": share,
        "clamp_bandwidth_hz": bandwidth(clamp["freq"], clamp["gain2"]),
        "integrate_bandwidth_hz": bandwidth(integrate["freq"], integrate["gain2"]),
        "clamp_peak_db": 10 * math.log10(max(clamp["gain2"]) / clamp["gain2"][0]),
        "noise": {
            "clamp_all_v2": share ** 2 * clamp["total_v2"],
            "clamp_ota_v2": share ** 2 * clamp["groups_v2"]["ota"],
            "int_all_v2": integrate["total_v2"],
            "int_ota_v2": integrate["groups_v2"]["ota"],
            "clamp_groups_v2": {group: share ** 2 * power for group, power in clamp["groups_v2"].items()},
            "int_groups_v2": integrate["groups_v2"],
        },
        "source": {
            "clamp_v2": share ** 2 * source_variance(clamp["freq"], clamp["gain2"], density, step_s),
            "int_v2": source_variance(integrate["freq"], integrate["gain2"], density, step_s),
        },
        "white": white,
        "measured": dict(measured, clamp_v2=clamp_part, clamp_error_v2=clamp_error,
                         int_v2=int_part, int_error_v2=int_error, share=fitted, share_error=fitted_error),
        "plain": increments(noisy["ci"]),
        "quiet": increments(quiet["ci"]),
        "cpu_s": cpu,
    }
    (folder / RESULT_NAME).write_text(json.dumps(result, indent=1))
    return result


def report(result, model=None):
    """Print the comparison, and the figures as name = value."""
    u = 1e12
    noise, source, white, measured = result["noise"], result["source"], result["white"], result["measured"]
    total, error = measured["var_v2"], measured["error_v2"]
    sums = {"source": source["clamp_v2"] + source["int_v2"],
            "ota": noise["clamp_ota_v2"] + noise["int_ota_v2"],
            "all": noise["clamp_all_v2"] + noise["int_all_v2"]}
    caps = result["caps_f"]
    parasitic = result["island_share"] * caps["ci"] - caps["c1"] - caps["c2d"] - caps["c4"]
    density = result["density_v2hz"]

    print(f"noise check at {result['corner']}: {measured['count']} slots after a warm-up slot, seed {result['seed']}, "
          f"source {math.sqrt(density) * 1e9:.2f} nV/rtHz every {result['source_step_ns']:g} ns (the OTA's own "
          f"devices at 1 MHz; {math.sqrt(result['density_clamp_v2hz']) * 1e9:.2f} in the clamp loop, "
          f"{math.sqrt(result['density_all_v2hz']) * 1e9:.2f} with every device)", flush=True)
    print(f"island: (C1 + C2D + C4 + Cp)/CI = {result['island_share']:.4f} from .ac, "
          f"{measured['share']:.4f} +/- {measured['share_error']:.4f} fitted to the transient's slots; "
          f"CI {caps['ci'] * 1e12:.3f} pF, C1 + C2D + C4 {(caps['c1'] + caps['c2d'] + caps['c4']) * 1e12:.3f} pF, "
          f"Cp {parasitic * 1e15:.0f} fF")
    print(f"-3 dB of each loop from the source: clamp {result['clamp_bandwidth_hz'] / 1e6:.1f} MHz "
          f"(peaking {result['clamp_peak_db']:.1f} dB), "
          f"integrating {result['integrate_bandwidth_hz'] / 1e6:.1f} MHz; the source grid keeps "
          f"{source['clamp_v2'] / white['clamp_v2']:.3f} and {source['int_v2'] / white['int_v2']:.3f} of a white "
          f"source's variance")
    print(f"to give the .noise terms of the OTA's own devices, the source would need "
          f"{math.sqrt(density * noise['clamp_ota_v2'] / source['clamp_v2']) * 1e9:.2f} nV/rtHz in the clamp loop and "
          f"{math.sqrt(density * noise['int_ota_v2'] / source['int_v2']) * 1e9:.2f} nV/rtHz in the integrating loop")

    print(f"{'variance a slot on CI (uV^2)':36s} {'clamp':>7s} {'integr.':>7s} {'sum':>7s}   measured/sum")
    rows = [("transient, measured", measured["clamp_v2"], measured["int_v2"], total),
            ("source through the loops' gains", source["clamp_v2"], source["int_v2"], sums["source"]),
            (".noise, OTA's own devices", noise["clamp_ota_v2"], noise["int_ota_v2"], sums["ota"]),
            (".noise, every device", noise["clamp_all_v2"], noise["int_all_v2"], sums["all"])]
    if model:
        sums["model"] = model["int2_clamp_v2"] + model["int2_ota_v2"]
        rows.append(("model run's terms", model["int2_clamp_v2"], model["int2_ota_v2"], sums["model"]))
    for name, clamp_part, int_part, both in rows:
        ratio = "" if name.startswith("transient") else f"{total / both:.3f} +/- {error / both:.3f}"
        print(f"{name:36s} {clamp_part * u:7.0f} {int_part * u:7.0f} {both * u:7.0f}   {ratio}")
    print(f"measured {total * u:.0f} +/- {error * u:.0f} uV^2 a slot (1 sigma) from CI's change in each slot against "
          f"the noiseless run; split with X's sample as the clamp opens "
          f"(+/- {measured['clamp_error_v2'] * u:.0f} and {measured['int_error_v2'] * u:.0f}); lag-one correlation "
          f"{measured['lag1']:+.3f}")
    plain, quiet = result["plain"], result["quiet"]
    print(f"CI's change in each slot of the noisy run alone: {plain['var_v2'] * u:.0f} uV^2 about a mean of "
          f"{plain['mean_v'] * 1e6:+.2f} uV; of the noiseless run: {quiet['var_v2'] * u:.3g} uV^2 about "
          f"{quiet['mean_v'] * 1e6:+.2f} uV")
    for group in sorted(set(noise["clamp_groups_v2"]) | set(noise["int_groups_v2"])):
        print(f".noise of the {group}: clamp {noise['clamp_groups_v2'].get(group, 0.0) * u:.0f}, "
              f"integrating {noise['int_groups_v2'].get(group, 0.0) * u:.0f} uV^2")
    print("cpu: " + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in result["cpu_s"].items()))

    figures = {"var_uv2": total * u, "var_error_uv2": error * u, "source_uv2": sums["source"] * u,
               "ratio_source": total / sums["source"], "noise_ota_uv2": sums["ota"] * u,
               "ratio_ota": total / sums["ota"], "noise_all_uv2": sums["all"] * u,
               "ratio_all": total / sums["all"], "slots": measured["count"],
               "cpu_s": sum(result["cpu_s"].values())}
    if model:
        figures["model_uv2"] = sums["model"] * u
        figures["ratio_model"] = total / sums["model"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", metavar="RUN", help="print a finished run's comparison again")
    parser.add_argument("--model-run", metavar="FOLDER", help="a model run holding noise_terms.json")
    parser.add_argument("--slots", type=int, default=SLOTS, help=f"slots read after the warm-up slot ({SLOTS})")
    args = parser.parse_args()
    model = model_terms(args.model_run) if args.model_run else None
    if args.report:
        path = Path(args.report) / RESULT_NAME
        if not path.is_file():
            raise NoiseCheckError(f"no {RESULT_NAME} in {args.report}: run make noise_check first")
        try:
            result = json.loads(path.read_text())
        except ValueError as error:
            raise NoiseCheckError(f"garbled {path}: {error}") from None
        report(result, model)
        return
    if args.slots < 10:
        raise NoiseCheckError(f"{args.slots} slots are too few for a variance")
    report(simulate(wc.environment(), args.slots, SEED), model)


if __name__ == "__main__":
    try:
        main()
    except (wc.BenchError, blocks.BlockError) as error:
        wc.fail(error)
