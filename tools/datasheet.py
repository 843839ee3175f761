#!/usr/bin/env python3
"""Blume datasheet from a sign-off run"""

import argparse
import csv
import hashlib
import importlib.util
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyBboxPatch

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from model import cosim, spectrum
from model.channel import CHANNELS, FRAME_S, NOISE_TERMS, Blume, Params, density_parts, noise_density

FS = 1 / FRAME_S
FLOW_CORNERS = {"flow_slack_slow": "Liberty slow (1.08 V, 125 C)", "flow_slack_fast": "Liberty fast (1.32 V, -40 C)",
                "flow_violations": "Liberty slow and fast"}
CENTRES = {"a": 1000.0, "b": 1500.0, "c": 3500.0, "d": 6000.0}
COLOURS = {"a": "tab:blue", "b": "tab:orange", "c": "tab:green", "d": "tab:red"}
PLOT_LIMIT_BYTES = 100_000

# Rows whose figures the datasheet's text quotes; each must be in the report
REQUIRED_FIGURES = ("cal_offset", "cal_offset_mismatch", "pretrim_offset", "cal_time", "cal_sign",
                    "settle_int1", "settle_int2", "crosstalk", "noise", "thd", "supply_current", "agreement")

# Figures that compare the model with the transistors
COMPARED = {"step.agree_pct", "step.charge_gap_steps"}

ANALOG_PINS = {
    "vin": ("input", "Channel inputs A to D, single-ended about VAG. The benches drive them through 1 kohm."),
    "vag": ("input", "Analog ground, 1.5 V from the board through 50 ohm with 100 nF."),
    "vtrp": ("input", "Upper trim reference, VAG + 12.5 mV from the board through 50 ohm with 100 nF."),
    "vtrn": ("input", "Lower trim reference, VAG - 12.5 mV from the board through 50 ohm with 100 nF."),
    "out": ("output", "Time-multiplexed output. Channel X is valid at the end of P2 of its slot. "
                      "Rated for 500 ohm in series with 4 pF."),
    "cmp": ("output", "Comparator decision to the logic, 1.2 V levels."),
    "cal": ("input", "Calibration mode: inputs on VAG, the k2k3 and k4 branches switched out."),
    "reset_n": ("input", "Low resets every integrating capacitor."),
    "clamp1_n": ("input", "Low clamps INT1 (CDS)."),
    "clamp2_n": ("input", "Low clamps INT2 (CDS)."),
    "p1": ("input", "Phase P1 of each channel's slot (INT1 integrates)."),
    "p2": ("input", "Phase P2 of each channel's slot (INT2 integrates)."),
    "slot": ("input", "Each channel's 2 us slot."),
    "rd": ("input", "Connects the comparator to V1 for each channel's auto-zero and read windows."),
    "prst_n": ("input", "Low holds the preamplifier inputs shorted."),
    "latch": ("input", "Strobe of the StrongARM latch."),
    "dac": ("input", "Trim bus of the current slot: dac4 is the half unit, dac3 to dac0 the bits 8, 4, 2, 1. "
                     "A set bit is high in P1 for a positive code and outside P1 for a negative one."),
    "vdd": ("supply", "3.0 to 3.6 V analog supply."),
    "vddd": ("supply", "1.2 V logic supply of the level shifters (1.08 to 1.32 V)."),
    "vss": ("supply", "Ground."),
}

LOGIC_PINS = {
    "clk": ("input", "Bench clock, 16 MHz (62.5 ns). A frame is 128 clocks."),
    "rst_n": ("input", "Asynchronous reset, active low. Calibration starts when it is released."),
    "cmp": ("input", "Comparator decision from the analog core."),
    "cal_skip": ("input", "High through the first frame after reset release skips the search and keeps the codes."),
    "trim_load": ("input", "While high, the trim registers load trim_in at every clock."),
    "trim_in": ("input", "Codes to load, 6 bits per channel, channel A in bits 5:0."),
    "cal_done": ("output", "High when calibration has finished and the channels run."),
    "trim": ("output", "The trim registers, 6 bits per channel, channel A in bits 5:0."),
}


class DatasheetError(Exception):
    pass


def say(text):
    print(f"datasheet: {text}", flush=True)


# ---------------------------------------------------------------- inputs

def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {what}: {path}")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise DatasheetError(f"{what} {path} is truncated or garbled: {error}") from None


def read_report(run):
    """The run's report.json, checked for the parts the datasheet reads."""
    run = Path(run)
    if not run.is_dir():
        raise DatasheetError(f"no run folder {run}")
    report = read_json(run / "report.json", "report")
    try:
        figures = report["figures"]
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
        if not isinstance(figures, dict) or not isinstance(items, list) or not isinstance(notes, list):
            raise TypeError("figures, items or notes of the wrong type")
        for name, value in figures.items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"figure {name} is {value!r}, not a number")
        for item in items:
            if not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
                raise ValueError(f"item {item!r} has no name, status and text")
        report["name"], report["verdict"], report["version"]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"report {run / 'report.json'} is garbled: {error}") from None
    for name in REQUIRED_FIGURES:
        if f"spec.{name}" not in figures:
            raise DatasheetError(f"report {run / 'report.json'} holds no figure for row {name}")
    return report


def read_config(path):
    """Rows and corners of a configuration and its includes, each row marked with its file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"configuration {path} is garbled: {error}") from None
    rows, corners = [], list(data.get("corner", []))
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = read_config(ROOT / include)
        rows += included["rows"]
        corners += included["corners"]
    for row in data.get("spec", []):
        rows.append(dict(row, source=path.name))
    return {"name": data.get("name", path.stem), "rows": rows, "corners": corners}


RESULT = re.compile(r"^(?P<value>\S+)(?: (?P<unit>\S+))? \((?P<limit>at least \S+, at most \S+|at most \S+|at least \S+|no limit)\) "
                    r"at (?P<where>[^;]+)(?:;|$)")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<status>\w+) on the [^:]+: (?P<text>.*)$")


def parse_result(text, name):
    match = RESULT.match(text)
    if not match:
        return None
    try:
        value = float(match["value"])
    except ValueError:
        raise DatasheetError(f"row {name}: the report's figure {match['value']!r} is not a number") from None
    return {"value": value, "value_text": match["value"], "limit_text": match["limit"],
            "where": match["where"].strip()}


def location_folder(run, bench, where):
    """spec/BENCH/FOLDER for a location such as 'tt sample 10' or 'fast temp=27 vdd=3.3'."""
    words = where.replace(" sample ", " sample_").split()
    name = "_".join(word.replace("=", "_") for word in words)
    folder = Path(run) / "spec" / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"the run has no folder {folder} for {bench} at {where}")
    return folder


def figure_in_logs(folder, figure, value):
    """Check that a log of the folder prints the figure with the report's value."""
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise DatasheetError(f"no log in {folder}")
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    printed = []
    for log in logs:
        for text in pattern.findall(log.read_text(errors="replace")):
            try:
                printed.append(float(text))
            except ValueError:
                raise DatasheetError(f"{log}: garbled line '{figure} = {text}'") from None
    if not printed:
        raise DatasheetError(f"no log in {folder} prints '{figure} = number'; "
                             f"truncated or missing ({', '.join(log.name for log in logs)})")
    if not any(abs(p - value) <= 1e-4 * max(abs(value), 1.0) for p in printed):
        raise DatasheetError(f"the logs in {folder} print {figure} = {printed}, the report {value}")


def view_of(figure, folder):
    bench = figure.split(".")[0]
    if bench == "model":
        return "model"
    if bench == "logic":
        return "logic in Icarus"
    if bench == "flow":
        return "logic layout"
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"missing {cells}, which names the views the bench simulated")
    extracted = any(line.startswith("*") and "integrator" in line and "extracted" in line
                    for line in cells.read_text(errors="replace").splitlines()[:5])
    view = "schematic, extracted integrator core" if extracted else "schematic"
    return f"model against {view}" if figure in COMPARED else view


def limit_of(row):
    if "max" in row and "min" in row:
        return "range", (float(row["min"]), float(row["max"]))
    if "max" in row:
        return "max", float(row["max"])
    if "min" in row:
        return "min", float(row["min"])
    return None, None


def number(value):
    return f"{value:g}"


def collect_rows(run, report, config):
    """One entry a row: limit, figure, status, location, view, run folder and margin."""
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    stretches = {}
    for note in report["checks"]["spec"]["notes"]:
        match = STRETCH.match(note) if isinstance(note, str) else None
        if match:
            stretches[match["name"]] = match
    known = {row["name"] for row in config["rows"]}
    unknown = sorted((set(items) | set(stretches)) - known)
    if unknown:
        raise DatasheetError(f"the run judged rows that the configuration lacks: {', '.join(unknown)}")
    rows = []
    for row in config["rows"]:
        name, figure = row["name"], row["figure"]
        kind, bound = limit_of(row)
        stretch = bool(row.get("stretch"))
        entry = {"name": name, "about": row.get("about", ""), "unit": row.get("unit", ""), "kind": kind,
                 "bound": bound, "stretch": stretch, "figure": figure, "source": row["source"],
                 "samples": row.get("samples", 0)}
        if name in items:
            status, text = items[name]["status"], items[name]["text"]
        elif name in stretches:
            status, text = stretches[name]["status"], stretches[name]["text"]
        elif row["source"].endswith(".limits.toml"):
            raise DatasheetError(f"the report holds no result for row {name} of the specification")
        else:
            # A row of the project's own added after the run
            say(f"row {name} is in {row['source']} but not in the run")
            entry.update(status="open", text="the row is not in this run", value=None)
            rows.append(entry)
            continue
        result = parse_result(text, name)
        if result is None:
            if status == "pass":
                raise DatasheetError(f"row {name}: garbled result {text!r}")
            entry.update(status="open", text=f"the run's report says \"{text}\"", value=None)
            rows.append(entry)
            continue

        # Hold the report's figure to its text and the configuration's limit
        key = f"spec.{name}"
        if key not in report["figures"]:
            raise DatasheetError(f"report holds no figure for row {name}, though its text gives {text!r}")
        if abs(report["figures"][key] - result["value"]) > 1e-9 * max(1.0, abs(result["value"])):
            raise DatasheetError(f"row {name}: figure {report['figures'][key]} against {result['value']} in its text")
        judged = result["limit_text"].replace(",", "").split()
        try:
            if kind == "range":
                same = judged[:2] == ["at", "least"] and judged[3:5] == ["at", "most"] and \
                    (float(judged[2]), float(judged[5])) == bound
            else:
                same = (kind is None and judged == ["no", "limit"]) or \
                    (kind is not None and judged[:2] == ["at", "most" if kind == "max" else "least"]
                     and float(judged[2]) == bound)
        except (ValueError, IndexError):
            same = False
        if not same:
            raise DatasheetError(f"row {name}: the run judged it {result['limit_text']!r}, the configuration "
                                 f"gives {limit_text(entry)!r}; the run and the configuration differ")
        bench = figure.split(".")[0]
        folder = location_folder(run, bench, result["where"])
        figure_in_logs(folder, figure.split(".", 1)[1], result["value"])
        if status in ("pass", "met"):
            state = "met"
        elif kind is None:
            state = "measured"
        else:
            state = "missed"
        margin = None
        if kind == "range":
            margin = min(result["value"] - bound[0], bound[1] - result["value"])
        elif kind == "max":
            margin = bound - result["value"]
        elif kind == "min":
            margin = result["value"] - bound
        # The flow has no corners of the run: name the Liberty corners that its figures come from
        where = FLOW_CORNERS.get(name, result["where"]) if bench == "flow" else result["where"]
        entry.update(status=state, value=result["value"], value_text=result["value_text"],
                     where=where, folder=folder.relative_to(run).as_posix(),
                     view=view_of(figure, folder), margin=margin)
        rows.append(entry)
    return rows


def read_values(run):
    """spec/values.csv as row -> [(where, value)]."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path} has no row,where,value header")
    for line in lines[1:]:
        if len(line) != len(lines[0]):
            raise DatasheetError(f"garbled line in {path}: {line}")
        try:
            values.setdefault(line[0], []).append((line[1], float(line[2])))
        except ValueError:
            raise DatasheetError(f"garbled line in {path}: {line}") from None
    return values


def log_figures(path, names):
    """name = value lines of a command log; every name must be there."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^([a-z_0-9]+) = (\S+)$", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise DatasheetError(f"{path}: garbled line {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} is truncated: no line for {', '.join(missing)}")
    return found


def step_fit(path):
    """Each channel's fitted centre and bandwidth, and channel D's model and transistor frames."""
    log_figures(path, ["gain_err_db", "agree_pct"])
    text = Path(path).read_text(errors="replace")
    fits = {}
    for c in CHANNELS:
        match = re.search(rf"^channel {c}: gain error (\S+) dB, centre (\S+) Hz, bandwidth (\S+) Hz", text, re.MULTILINE)
        if not match:
            raise DatasheetError(f"{path} is truncated: no fit of channel {c}")
        fits[c] = {"gain_err_db": float(match[1]), "f0_hz": float(match[2]), "bw_hz": float(match[3])}
    match = re.search(r"^channel d: frame, transistors, model \(V\): (.*)$", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path} is truncated: no frames of channel D's step")
    frames = []
    for part in match[1].split(","):
        words = part.split()
        if len(words) != 3:
            raise DatasheetError(f"{path}: garbled frame {part!r} of channel D's step")
        frames.append((int(words[0]), float(words[1]), float(words[2])))
    if [n for n, _, _ in frames] != list(range(len(frames))) or len(frames) < 16:
        raise DatasheetError(f"{path}: channel D's step holds frames {[n for n, _, _ in frames]}")
    return fits, frames


def step_samples(path):
    """Half the difference of the rising and falling steps, each channel, frames from 0."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["channel", "frame", "rise_v", "fall_v"]:
        raise DatasheetError(f"{path} has no channel,frame,rise_v,fall_v header")
    samples = {}
    for line in lines[1:]:
        try:
            c, frame, rise, fall = line[0], int(line[1]), float(line[2]), float(line[3])
        except (ValueError, IndexError):
            raise DatasheetError(f"garbled line in {path}: {line}") from None
        if frame >= 0:
            samples.setdefault(c, []).append((frame, (rise - fall) / 2))
    for c in CHANNELS:
        frames = [n for n, _ in samples.get(c, [])]
        if frames != list(range(16)):
            raise DatasheetError(f"{path}: channel {c} holds frames {frames}, not 0 to 15")
    return {c: np.array([v for _, v in samples[c]]) for c in CHANNELS}


def model_params(folder):
    data = read_json(Path(folder) / "model_params.json", "model parameters")
    try:
        return data, Params.from_dict(data)
    except (TypeError, KeyError) as error:
        raise DatasheetError(f"{Path(folder) / 'model_params.json'} is garbled: {error}") from None


def cosim_results(folder):
    path = Path(folder) / "cosim" / cosim.RESULTS_NAME
    try:
        checked = cosim.read_results(path)
    except cosim.CosimError as error:
        raise DatasheetError(str(error)) from None
    data = read_json(path, "co-simulation results")
    checked["trim_history"] = data.get("trim_history")
    checked["timed"] = all("time_us" in d for d in checked["decisions"]) and bool(checked["decisions"])
    if checked["trim_history"] is not None:
        try:
            for entry in checked["trim_history"]:
                float(entry["time_us"])
                if len(entry["codes"]) != 4 or not all(0 <= code < 64 for code in entry["codes"]):
                    raise ValueError(entry)
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: garbled trim history ({error})") from None
    return checked


# ---------------------------------------------------------------- search rules

def signed_steps(code):
    magnitude = (code & 0xF) + 0.5 * ((code >> 4) & 1)
    return -magnitude if code & 0x20 else magnitude


def codes_by_pass(decisions, final):
    """Each channel's code while each of the five passes runs and after its decision, by the search
    of rtl/blume_logic.sv."""
    history = {ch: [] for ch in range(4)}
    code, first = [0] * 4, [0] * 4
    for decision in sorted(decisions, key=lambda d: (d["pass"], d["channel"])):
        ch, index, answer = decision["channel"], decision["pass"], decision["answer"]
        if index != len(history[ch]):
            raise DatasheetError(f"channel {CHANNELS[ch]}: decision of pass {index} after {len(history[ch])} passes")
        if index == 0:
            tried = code[ch]
            first[ch] = answer
            code[ch] |= answer << 5
        else:
            bit = 1 << (4 - index)
            code[ch] |= bit
            tried = code[ch]
            if answer != first[ch]:
                code[ch] &= ~bit
        if index == 4:
            code[ch] |= 0x10
        history[ch].append((tried, code[ch]))
    for ch in range(4):
        if len(history[ch]) != 5:
            raise DatasheetError(f"channel {CHANNELS[ch]} has {len(history[ch])} decisions, not 5")
        if history[ch][-1][1] != final[ch]:
            raise DatasheetError(f"channel {CHANNELS[ch]}: the decisions lead to code {history[ch][-1][1]}, "
                                 f"the run recorded {final[ch]}")
    return history


# ---------------------------------------------------------------- plots

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over {PLOT_LIMIT_BYTES}")
    say(f"wrote {path} ({size // 1000} kB)")


def plot_block_diagram(path):
    figure, axes = plt.subplots(figsize=(8.4, 3.6))
    axes.set_xlim(0, 100)
    axes.set_ylim(0, 44)
    axes.axis("off")

    def box(x, y, w, h, text, colour="#e8eef7"):
        axes.add_patch(FancyBboxPatch((x, y), w, h, boxstyle="round,pad=0.4", fc=colour, ec="#334"))
        axes.text(x + w / 2, y + h / 2, text, ha="center", va="center", fontsize=7.5)

    def arrow(start, end, text=None, offset=(0, 1.2)):
        axes.annotate("", end, start, arrowprops={"arrowstyle": "->", "color": "#334", "lw": 1})
        if text:
            axes.text((start[0] + end[0]) / 2 + offset[0], (start[1] + end[1]) / 2 + offset[1], text,
                      ha="center", fontsize=7)

    # Signal path
    box(1, 32, 13, 7, "VIN_A..D\nVAG in calibration")
    box(20, 32, 15, 7, "input mux\nC1 (k1)")
    box(62, 32, 14, 7, "INT2\nC6A..D, CDS clamp")
    box(84, 32, 14, 7, "OUT pin\n500 ohm, 4 pF")
    box(20, 18, 15, 7, "C3A..D flip hold\n(-k3)")
    box(41, 18, 14, 7, "INT1\nC5A..D, CDS clamp")
    box(62, 18, 14, 7, "C2A..D (k2)\nC4 (k4) damping")
    box(20, 6, 15, 6, "trim DAC A..D\n5-bit, one bus")
    box(41, 4, 14, 8, "comparator\nauto-zero, preamp,\nStrongARM")
    box(62, 4, 14, 8, "logic (1.2 V)\nsequencer, search,\ntrim registers", "#f7efe0")
    box(84, 4, 14, 8, "level shifters\n3.3 V drivers\nto every switch", "#f7efe0")
    box(84, 17, 14, 9, "bias\nconstant-gm, rppd\nto both amplifiers\nand the comparator", "#eef7e8")
    arrow((14.5, 35.5), (19.5, 35.5))
    arrow((35.5, 35.5), (61.5, 35.5), "X2")
    arrow((76.5, 35.5), (83.5, 35.5), "VO")
    arrow((69, 25.5), (69, 31.5), "X2", (2.5, -0.5))
    arrow((35.5, 21.5), (40.5, 21.5), "X1")
    arrow((55.5, 21.5), (61.5, 21.5), "V1")
    arrow((27.5, 12.5), (27.5, 17.5), None)
    arrow((48, 17.5), (48, 12.5), "V1", (2.5, 0))
    arrow((55.5, 8), (61.5, 8), "cmp")
    arrow((76.5, 8), (83.5, 8), "controls")
    axes.plot([80, 80, 27.5], [35.5, 28, 28], color="#334", lw=1)
    arrow((27.5, 28), (27.5, 25.5))
    axes.text(50, 28.8, "VO, held one frame by C3", fontsize=7, ha="center")
    save(figure, path)


def plot_response(path, params, fits, run_label):
    frequency = np.logspace(2, math.log10(FS / 2 * 0.999), 800)
    z = np.exp(2j * math.pi * frequency / FS)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for c in CHANNELS:
        ch = params.channels[c]
        gain = ch.k1 * (z - 1) / ((1 + ch.k4) * z ** 2 + (ch.k2 * ch.k3 - ch.k4 - 2) * z + 1)
        axes.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[c], lw=1.2, label=f"channel {c.upper()}")

        # Mark the transistor fit's centre and its -3 dB band
        f0, bw = fits[c]["f0_hz"], fits[c]["bw_hz"]
        low = -bw / 2 + math.sqrt(bw ** 2 / 4 + f0 ** 2)
        axes.plot([f0], [0], "v", color=COLOURS[c], ms=6)
        axes.plot([low, low + bw], [-3, -3], "|-", color=COLOURS[c], lw=2.5, ms=9)
    axes.plot([], [], "kv", label="transistor fit: centre")
    axes.plot([], [], "k|-", lw=2.5, label="transistor fit: -3 dB band")
    axes.set_xlim(100, FS / 2)
    axes.set_ylim(-40, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"Model H(z) at tt with the fits of the step bench ({run_label})", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    save(figure, path)


def plot_step(path, transistors, frames, agree_pct, run_label):
    printed = np.array([t for _, t, _ in frames])
    model = np.array([m for _, _, m in frames])
    if np.max(np.abs(printed - transistors[:len(printed)])) > 1.5e-4:
        raise DatasheetError("channel D's step in step_samples.csv differs from the frames the step bench printed")
    n = np.arange(len(model))
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    axes.plot(n, 1e3 * transistors[:len(n)], "o-", color="tab:red", ms=4, label="transistors (schematic, extracted core)")
    axes.plot(n, 1e3 * model, "x--", color="black", ms=6, label="model")
    axes.axhline(0, color="grey", lw=0.6)
    axes.set_xlabel("frame after the step (8 us)")
    axes.set_ylabel("output less VAG (mV)")
    axes.set_title(f"Channel D, 0.5 V step, tt: agreement {agree_pct:.2f}% of the peak ({run_label})", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)


def plot_codes(path, results, run_label):
    figure, panels = plt.subplots(2, 2, figsize=(7.6, 4.4), sharex=True, sharey=True)
    final = results["codes"]
    timed = results["timed"] and results["trim_history"]
    history = None if timed else codes_by_pass(results["decisions"], final)
    for ch, (c, axes) in enumerate(zip(CHANNELS, panels.flat)):
        if timed:
            end = results["cal_time_us"]
            times = [entry["time_us"] for entry in results["trim_history"]] + [end]
            codes = [signed_steps(entry["codes"][ch]) for entry in results["trim_history"]]
            axes.step(times, codes + [codes[-1]], where="post", color=COLOURS[c])
            for decision in (d for d in results["decisions"] if d["channel"] == ch):
                axes.plot([decision["time_us"]], [0], "^" if decision["answer"] else "v", color="black", ms=4)
            axes.axvline(end, color="grey", ls=":", lw=1)
        else:
            # Draw each pass as one unit, its trial code through the pass and the kept code after it
            x, y, previous = [0.0], [0.0], 0.0
            for index, (tried, kept) in enumerate(history[ch]):
                x += [index + 0.1, index + 0.1, index + 1, index + 1]
                y += [previous, signed_steps(tried), signed_steps(tried), signed_steps(kept)]
                previous = signed_steps(kept)
            x.append(5.3)
            y.append(previous)
            axes.plot(x, y, color=COLOURS[c])
            answers = [d["answer"] for d in sorted(results["decisions"], key=lambda d: d["pass"]) if d["channel"] == ch]
            for index, answer in enumerate(answers):
                axes.plot([index + 1], [0], "^" if answer else "v", color="black", ms=4)
            axes.set_xticks(np.arange(5) + 0.55)
            axes.set_xticklabels(["sign", "8", "4", "2", "1"])
        axes.axhline(0, color="grey", lw=0.6)
        axes.set_title(f"channel {c.upper()}: code {final[ch]} ({signed_steps(final[ch]):+.1f} steps)", fontsize=8)
        axes.grid(True, alpha=0.3)
    for axes in panels[:, 0]:
        axes.set_ylabel("trim (steps)")
    for axes in panels[1]:
        axes.set_xlabel("time from reset release (us)" if timed else "pass (the run records no times)")
    figure.suptitle(f"Calibration search, model with the logic co-simulated, tt ({run_label}); "
                    "triangles: decisions, up for V1 rising", fontsize=8)
    save(figure, path)


def channel_model_module():
    spec = importlib.util.spec_from_file_location("channel_model", ROOT / "benches" / "channel_model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def plot_crosstalk(path, params, codes, printed_db, where, run_label):
    bench = channel_model_module()
    frames = bench.WARM_FRAMES + bench.RECORD_FRAMES
    inputs = bench.tone_inputs({"a": (bench.AMPLITUDE_V, 1000.0), "b": (bench.AMPLITUDE_V, 1500.0)}, frames)
    outputs = Blume(params).run(inputs, dict(zip(CHANNELS, codes)), frames)
    record = {c: outputs[c][bench.WARM_FRAMES:] - np.mean(outputs[c][bench.WARM_FRAMES:]) for c in "ab"}
    talk = spectrum.crosstalk_db(record["b"], record["a"], FS, 1000.0, bench.RECORD_FRAMES)
    if abs(talk - printed_db) > 0.05:
        raise DatasheetError(f"the model with the run's parameters at {where} gives {talk:.2f} dB of crosstalk, "
                             f"the run printed {printed_db:.2f} dB")

    # Take every bin with the coherent single-bin DFT
    size = bench.RECORD_FRAMES
    reference = abs(spectrum.tone(record["a"], FS, 1000.0, expected=size))
    bins = np.arange(1, size // 2)
    frequency = bins * FS / size
    level = {c: np.array([abs(spectrum.tone(record[c], FS, f, expected=size)) for f in frequency]) for c in "ab"}
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    floor = -180.0
    for c, colour, width in (("a", "tab:blue", 3.0), ("b", "tab:orange", 1.2)):
        db = 20 * np.log10(np.maximum(level[c] / reference, 1e-12))
        shown = db > floor
        axes.vlines(frequency[shown], floor, db[shown], color=colour, lw=width, label=f"channel {c.upper()} output")
    axes.set_xscale("log")
    axes.plot([1000.0], [talk], "o", mfc="none", color="black", ms=9, label=f"B at 1 kHz: {talk:.2f} dB")
    axes.axhline(-55, color="grey", ls="--", lw=0.8)
    axes.text(130, -53, "limit -55 dB", fontsize=7)
    axes.set_ylim(floor, 10)
    axes.set_xlim(FS / size, FS / 2)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("relative to A at 1 kHz (dB)")
    axes.set_title(f"Crosstalk, A at 2 Vpp 1 kHz, B at 1.5 kHz, model at {where} ({run_label})", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, path)
    return talk


def plot_noise(path, params, printed_uv, where, values, run_label):
    estimate = noise_density(params, "d", CENTRES["d"]) * 1e6
    if abs(estimate - printed_uv) > 1e-3 * printed_uv:
        raise DatasheetError(f"the model with the run's parameters at {where} gives {estimate:.4f} uV/rtHz, "
                             f"the run printed {printed_uv:.4f}")
    frequency = np.linspace(100, FS / 2, 600)
    labels = {"ktc1": "INT1 kT/C", "ota1": "OTA1 integrating", "clamp1": "OTA1 clamp",
              "ktc2": "INT2 kT/C", "ota2": "OTA2 integrating", "clamp2": "OTA2 clamp",
              "x1": "X1 sampled by C2", "x1_ci1": "X1 with CI1, correlated"}
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.4), gridspec_kw={"width_ratios": [3, 2]})
    shares = [density_parts(params, "d", f) for f in frequency]
    total = np.array([sum(share.values()) for share in shares]) * 1e12
    for name, label in labels.items():
        density = np.sqrt(np.maximum([share[name] for share in shares], 0.0)) * 1e6
        left.plot(frequency / 1e3, density, lw=0.9, label=label)
    left.plot(frequency / 1e3, np.sqrt(total), color="black", lw=1.4, label="total")
    left.plot([CENTRES["d"] / 1e3], [estimate], "o", color="tab:red", label=f"6 kHz: {estimate:.2f} uV/rtHz")
    left.set_xlabel("frequency (kHz)")
    left.set_ylabel("output density (uV/rtHz)")
    left.set_title(f"Channel D, model at {where}", fontsize=9)
    left.grid(True, alpha=0.3)
    left.legend(fontsize=7)

    names = [where_label for where_label, _ in values]
    right.bar(range(len(values)), [v for _, v in values], color="tab:gray")
    right.axhline(4.0, color="tab:red", ls="--", lw=1, label="limit 4")
    right.axhline(3.0, color="tab:green", ls=":", lw=1, label="stretch 3")
    right.set_xticks(range(len(values)))
    right.set_xticklabels(names, rotation=45, ha="right", fontsize=7)
    right.set_ylabel("at 6 kHz (uV/rtHz)")
    right.set_title("Each corner", fontsize=9)
    right.set_ylim(0, 5)
    right.legend(fontsize=7, loc="upper center", ncol=2)
    figure.suptitle(f"Noise estimate: CDS's two samples of each amplifier from .noise, kT/C folded ({run_label})",
                    fontsize=9)
    save(figure, path)
    return estimate


# ---------------------------------------------------------------- pins

def subckt_ports(path, name):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt {name} (.*?)$((?:\n\+.*$)*)", text, re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path} holds no .subckt {name}")
    words = (match[1] + " " + match[2].replace("\n+", " ")).split()
    return [word for word in words if "=" not in word]


def module_ports(path):
    text = Path(path).read_text()
    header = re.search(r"module blume_logic \((.*?)\);", text, re.DOTALL)
    if not header:
        raise DatasheetError(f"{path} holds no module blume_logic")
    return re.findall(r"(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", header[1])


def pin_groups(ports):
    """Ports grouped by their stem: vin_a to vin_d, dac0 to dac4."""
    groups = {}
    for port in ports:
        stem = re.sub(r"(_[a-d]|\d)$", "", port)
        groups.setdefault(stem, []).append(port)
    return groups


def pin_tables():
    blume_sp = ROOT / "cells" / "blume.sp"
    rows = []
    for stem, members in pin_groups(subckt_ports(blume_sp, "blume")).items():
        if stem not in ANALOG_PINS:
            raise DatasheetError(f"pin {stem} of {blume_sp} has no description in tools/datasheet.py")
        names = members[0] if len(members) == 1 else f"{members[0]} to {members[-1]}"
        rows.append((names, *ANALOG_PINS[stem]))
    logic = []
    for direction, width, name in module_ports(ROOT / "rtl" / "blume_logic.sv"):
        if name in LOGIC_PINS:
            logic.append((name + (width or ""), *LOGIC_PINS[name]))
        elif name not in ANALOG_PINS:
            raise DatasheetError(f"logic port {name} has no description in tools/datasheet.py")
    return rows, logic


# ---------------------------------------------------------------- document

def margin_text(row):
    if row["margin"] is None:
        return ""
    decimals = len(row["value_text"].split(".")[1]) if "." in row["value_text"] else 0
    text = f"{row['margin']:.{min(decimals, 4)}f}"
    return f"{text} {row['unit']}".strip()


def status_text(row):
    if row["status"] == "open":
        return "open, not measured in this run"
    word = {"met": "met", "missed": "missed", "measured": "printed, no limit"}[row["status"]]
    return f"stretch, {word}" if row["stretch"] else word


def limit_text(row):
    if row["kind"] is None:
        return "none"
    if row["kind"] == "range":
        return f"{number(row['bound'][0])} to {number(row['bound'][1])} {row['unit']}".strip()
    return f"{'at most' if row['kind'] == 'max' else 'at least'} {number(row['bound'])} {row['unit']}".strip()


def figure_table(rows):
    lines = ["| Row | Figure | Limit | Value | Worst at | View | Run folder | Margin | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["status"] == "open":
            lines.append(f"| {row['name']} | {row['about']} | {limit_text(row)} | none | | | | | "
                         f"{status_text(row)} |")
            continue
        lines.append(f"| {row['name']} | {row['about']} | {limit_text(row)} | {row['value_text']} {row['unit']} | "
                     f"{row['where']} | {row['view']} | `{row['folder']}` | {margin_text(row)} | {status_text(row)} |")
    return "\n".join(lines)


def check_inputs_recorded(run, report):
    """Whether cells/blume.sp is the file the run recorded."""
    recorded = report.get("inputs", {}).get("cells/blume.sp")
    if not recorded:
        return "the run records no hash of cells/blume.sp"
    actual = hashlib.sha256((ROOT / "cells" / "blume.sp").read_bytes()).hexdigest()
    return ("the file that the run simulated, by the SHA-256 that the run recorded" if actual == recorded
            else "which differs from the file that the run simulated")


def write_document(out, run, run_label, commit_note, report, rows, pins, logic_pins, corners, extras):
    by_name = {row["name"]: row for row in rows}

    def value(name):
        row = by_name[name]
        return f"{row['value_text']} {row['unit']}".strip()

    plots = extras["plots"]
    relative = {key: Path(path).relative_to(out.parent).as_posix() for key, path in plots.items()}
    corner_rows = "\n".join(
        f"| {c['name']} | {c['process']} | {c['vdd']:.1f} V | {c['params']['vddd']:.2f} V | "
        f"{number(c['temp'])} C | {c.get('res', 'typical')} | {c.get('cap', 'typical')} |" for c in corners)
    pin_rows = "\n".join(f"| {name} | {direction} | {text} |" for name, direction, text in pins)
    logic_rows = "\n".join(f"| {name} | {direction} | {text} |" for name, direction, text in logic_pins)
    fits = extras["fits"]
    fit_rows = "\n".join(
        f"| {c.upper()} | {number(CENTRES[c])} Hz | {fits[c]['f0_hz']:.0f} Hz | {fits[c]['bw_hz']:.0f} Hz | "
        f"{fits[c]['gain_err_db']:.3f} dB |" for c in CHANNELS)
    open_rows = [row for row in rows if row["status"] in ("open", "missed")]
    open_text = "\n".join(f"- `{row['name']}` ({status_text(row)}): " +
                          (row["text"] if row["status"] == "open" else
                           f"{row['value_text']} {row['unit']} at {row['where']} against {limit_text(row)}")
                          for row in open_rows)
    stretch_text = "; ".join(f"`{row['name']}` {row['value_text']} {row['unit']} against {limit_text(row)} "
                             f"({status_text(row)})" for row in rows if row["stretch"] and row["status"] != "open")
    noise_rows = "\n".join(f"| {label} | {integrator} | {extras['noise_terms'][f'noise_{name}_d_uv2']:.0f} |"
                           for name, (integrator, label) in NOISE_TERMS.items())
    supply_rows = "\n".join(f"| {c.upper()} | {extras['supply_steps'][f'residual_{c}_low_steps']:+.2f} | "
                            f"{extras['supply_steps'][f'residual_{c}_high_steps']:+.2f} |" for c in CHANNELS)
    codes = extras["codes"]
    code_text = ", ".join(f"{c.upper()} {code} ({signed_steps(code):+.1f} steps)" for c, code in zip(CHANNELS, codes))
    if extras["timed"]:
        timing_text = ("The plot below shows the codes against time as the co-simulation recorded them, "
                       "with each decision marked at its time.")
    else:
        timing_text = ("This run records the decisions of the co-simulation without their times, so the plot below "
                       "shows each channel's code through each pass and after its decision, rebuilt from the recorded answers by the "
                       "search rules above and checked against the final codes that the run recorded. "
                       "Runs made with the current `model/cosim_test.py` also record each decision's time and "
                       "every change of the codes.")
    logic_layout = ROOT / "doc" / "logic_layout.png"
    if logic_layout.is_file():
        logic_text = "The logic's routed block from the kit's OpenROAD flow:\n\n![Logic routed block](logic_layout.png)"
    else:
        logic_text = ("A picture of the logic's routed block (`doc/logic_layout.png`) did not exist when this page "
                      "was generated, and the run holds no flow results (the flow rows are open).")

    text = f"""# Blume datasheet

This page is generated by `tools/datasheet.py` from the sign-off run `{report['name']}` in `{run_label}`
(signoff {report['version']}, verdict {report['verdict']}). {commit_note} Pins, timing and the trim format are
read from `cells/blume.sp` and `rtl/blume_logic.sv` in the working tree.

Blume is a four-channel, time-multiplexed switched-capacitor bandpass biquad for the analog front end of a
mixed-signal microcontroller, on IHP SG13G2 with sg13_hv devices. One pair of class-AB amplifiers serves all four
channels. Each channel keeps its state on its own pair of 10 pF integrating capacitors, and correlated double
sampling clamps each amplifier between channels, which removes its offset, its 1/f noise and the charge that the
previous channel left on it. On leaving reset the part trims the residual output offset of each channel with a
5-bit sign-magnitude charge-injection DAC. After calibration the output offset is at most 2 mV, and this run
shows {value('cal_offset')} at the worst corner and {value('cal_offset_mismatch')} in the mismatch run.

## Block diagram

![Block diagram]({relative['block']})

INT1 and INT2 are the same integrator core, one amplifier with four integrating capacitors and their channel,
reset and clamp switches. In each 2 us slot INT1 integrates in P1 and INT2 in P2, while the other is clamped.
The comparator reads V1 only in calibration. The logic drives every switch through level shifters and 3.3 V
drivers.

## Pins

The analog core is the subcircuit `blume` in `cells/blume.sp`, {extras['blume_sp_note']}. Its control inputs
connect one to one to the outputs of the logic of the same names.

| Pin | Direction | Function |
|---|---|---|
{pin_rows}

The logic `blume_logic` in `rtl/blume_logic.sv` adds these ports. A 6-bit trim code is {{sign, half, 8, 4, 2, 1}},
sign set for a negative trim.

| Port | Direction | Function |
|---|---|---|
{logic_rows}

## Operating conditions

You can run the part from a 3.0 to 3.6 V supply over -40 to 85 C. The clock is 16 MHz, which gives 8 us
frames of four 2 us slots in the order A, B, C, D, and a 125 kHz sample rate for each channel. Each slot holds P1
and P2 of 15 clocks each. The inputs are single-ended about the 1.5 V analog ground VAG, and the trim references
VTRP and VTRN sit 12.5 mV above and below it. Drive VAG, VTRP and VTRN from low impedance with board
decoupling (the benches use 50 ohm with 100 nF) and load OUT with no more than 500 ohm in series with 4 pF.

The run judged every row at these corners:

| Corner | Process | VDD | VDDD | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|---|
{corner_rows}

## Normal operation

Each channel follows H(z) = k1(z-1)/((1+k4)z^2 + (k2k3-k4-2)z + 1), centred at 1, 1.5, 3.5 and 6 kHz with
1.5 kHz of -3 dB bandwidth and 0 dB of centre gain. You read channel X on OUT at the end of P2 of its slot; during
P1 OUT shows the clamp level. The output of frame n answers the input sampled in P1 of the same frame, so the part
realises z H(z), which has the same magnitude.

The step bench fitted the recurrence of H(z) to transistor step responses of all four channels (run folder
`spec/step/tt`, schematic with the extracted integrator core):

| Channel | Centre | Fitted centre | Fitted bandwidth | Gain error |
|---|---|---|---|---|
{fit_rows}

![Magnitude response]({relative['response']})

The curves are the model's H(z) with the coefficients that the model bench took from the capacitor simulations at
tt (`spec/model/tt/model_params.json`). The markers are the step bench's fitted centres and -3 dB bands on
transistors at tt.

![Step response of channel D]({relative['step']})

The transistor frames are half the difference of a +0.5 V and a -0.5 V step (`spec/step/tt/step_samples.csv`),
and the model's frames are the ones that the step bench printed beside them from its own block simulations. The
`agreement` row's worst value is {value('agreement')} at {by_name['agreement']['where']}.

## Calibration

Calibration runs every time you release `rst_n`, unless `cal_skip` is high. In calibration the inputs select VAG
and the k2k3 and k4 branches are switched out, so each channel's residual charge less its trim ramps V1 instead of
settling. The comparator stores V1 in an auto-zero frame, and after eight more frames it reads the sign of the
ramp. All four channels are searched at once, each in its own slot.

| Step | Frames | Time from release | What happens |
|---|---|---|---|
| Synchronisation | 2 | 0 to 16 us | integrators held in reset |
| Pass 1 | 9 | 16 to 88 us | auto-zero frame, eight ramp frames, decision near the end of P1 of each channel's slot in the ninth frame; a rising ramp sets the sign bit |
| Passes 2 to 5 | 4 x 9 | 88 to 376 us | bits 8, 4, 2 and 1 in turn, each set at the start of its auto-zero frame and kept while the ramp keeps its first sign |
| Half unit | | at the last decision | added to every code, so that the search rounds instead of truncating |
| Clearing | 1 | 376 to 384 us | integrators held in reset |
| Done | | 384 us | `cal_done` rises and the channels run |

The trim step is 1 mV at the output and the range is +/-15.5 steps (15 whole steps plus the half unit). The run
measured the time from release to `cal_done` as {value('cal_time')} at every corner and mismatch sample, and one
pass on transistors read the right sign of a one-step residual on every channel (`cal_sign` {value('cal_sign')}).
Before calibration the model's worst output offset was {value('pretrim_offset')} at tt and
{extras['pretrim_range']} over the corners. The offset moves with process, supply and temperature, and
calibration trims it at the conditions of the moment, so run it again (pulse `rst_n`) after the supply or the
temperature has moved far.

At tt the search chose the codes {code_text}. {timing_text}

![Calibration codes]({relative['codes']})

### Codes kept by the host

You can read the codes on `trim` after `cal_done` and load them again later. Hold `trim_load` high with the codes
on `trim_in` while you release `rst_n` with `cal_skip` high: the logic then skips the search, spends one
synchronisation frame and the clearing frame, and raises `cal_done` after 16 us. Release `trim_load` before a
normal calibration, because while it is high the registers follow `trim_in` and the search cannot change them.
Load codes only together with `cal_skip`. The search starts from whatever the registers hold, so codes loaded
after reset release with `cal_skip` low make the sign pass ramp against that trim, and the search can end on a
wrong code. Reset clears every code to zero.

## Figures

Each row is judged by the run at every corner listed above, and each mismatch row at tt over fixed-seed samples
({extras['sample_text']}). The value is the worst over the corners or samples. The view says where the figure
comes from: the model (the Python channel model, its parameters made by block simulations at the same corner,
which simulate the extracted integrator core), the schematic with estimated wire loads, or the schematic with the
extracted integrator core in both integrators. The run folder under `{run_label}` holds the bench's log at the worst
corner. The margin is the distance to the limit, positive when the limit is met.

{figure_table(rows)}

The stretch rows are printed beside their binding rows and gate nothing: {stretch_text}.

The rows that this run leaves missed or open:

{open_text}

![Crosstalk spectrum]({relative['crosstalk']})

The crosstalk spectrum is the model's at {extras['crosstalk_where']}, where the row's worst value lies, with the
parameters and codes of `spec/model/{extras['crosstalk_folder']}`; it reproduces the printed {extras['crosstalk_db']:.2f} dB.
The coupling between side-by-side channels' plates is {extras['coupling']['coupling_ff']:.3f} fF, from a field solve of
the drawn core across its grounded shields (`make layout`, `doc/notes/coupling.md`). With the shields left out it
would be {extras['coupling']['coupling_unshielded_ff']:.3f} fF, and the crosstalk {extras['coupling']['crosstalk_unshielded_db']:.2f} dB.

![Noise estimate]({relative['noise']})

The noise is an estimate: ngspice has no periodic noise analysis, so the model takes the kT/C of every branch and
the noise that `.noise` leaves across each integrating capacitor as white sample sequences, folds them onto the
125 kHz output sequence and shapes them by the loop. The density is one-sided. The left plot is at
{extras['noise_where']}, where the row's worst value lies ({extras['noise_uv']:.2f} uV/rtHz). CDS samples each
amplifier twice a frame, once as its clamp opens and once as the channel's switches open, and both samples count.
The terms there, each a variance a frame on CI:

| Term | Integrator | uV^2 a frame |
|---|---|---|
{noise_rows}

## Offset against the supply

Calibration runs at the supply of the moment and trims the offset there. Channel A's calibration residual moves by
{extras['supply']['value_text']} mV of output offset per volt of supply at {extras['supply']['where']} (row
`supply_offset`, {status_text(extras['supply'])} against {limit_text(extras['supply'])}), from the INT1 half's residual
on transistors at 3.0 and 3.6 V taken to the output as the model does, one step of residual for each 1 mV of offset.
A part calibrated at one supply and run at another keeps that change on top of its trimmed offset. Residuals in
steps:

| Channel | 3.0 V | 3.6 V |
|---|---|---|
{supply_rows}

## Layout

The integrator core is drawn and extracted, and both integrators of the whole circuit are simulated from its
extraction:

![Integrator core layout](integrator_layout.png)

{logic_text}
"""
    out.write_text(text)
    say(f"wrote {out}")


# ---------------------------------------------------------------- main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and its plots from a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/blume", help="sign-off run folder")
    parser.add_argument("--commit", help="commit of the run, when the run records none")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "blume.toml"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    out = Path(arguments.out)
    plots_folder = out.parent / "datasheet"

    say(f"reading {run / 'report.json'}")
    report = read_report(run)
    config = read_config(arguments.config)
    if config["name"] != report["name"]:
        raise DatasheetError(f"the run is of {report['name']}, the configuration of {config['name']}")

    # Name the commit from the run, or from the command line
    recorded = report.get("commit")
    if recorded and arguments.commit and not str(recorded).startswith(arguments.commit):
        raise DatasheetError(f"the run records commit {recorded}, the command line gives {arguments.commit}")
    if recorded:
        commit_note = f"The run records its commit, {recorded}."
        commit = str(recorded)[:7]
    elif arguments.commit:
        commit_note = (f"The run records no commit; it is given on the command line as {arguments.commit}, "
                       "and git was not asked.")
        commit = arguments.commit[:7]
    else:
        raise DatasheetError("the run records no commit; give it with --commit")
    run_label = f"run {report['name']} of {commit}"

    say("checking every row against the report and the bench logs")
    rows = collect_rows(run, report, config)
    values = read_values(run)
    pins, logic_pins = pin_tables()
    by_name = {row["name"]: row for row in rows}

    say("reading the step bench at tt")
    fits, frames = step_fit(run / "spec" / "step" / "tt" / "command.log")
    agree = log_figures(run / "spec" / "step" / "tt" / "command.log", ["agree_pct"])["agree_pct"]
    transistors = step_samples(run / "spec" / "step" / "tt" / "step_samples.csv")["d"]

    say("reading the model bench")
    tt_folder = run / "spec" / "model" / "tt"
    log_figures(tt_folder / "command.log", ["offset_after_mv", "cal_time_us", "crosstalk_db", "noise_uv", "thd_db"])
    _, tt_params = model_params(tt_folder)
    results = cosim_results(tt_folder)

    plots_folder.mkdir(parents=True, exist_ok=True)
    plots = {key: plots_folder / f"{key}.png" for key in ("block", "response", "step", "codes", "crosstalk", "noise")}
    plot_block_diagram(plots["block"])
    plot_response(plots["response"], tt_params, fits, run_label)
    plot_step(plots["step"], transistors, frames, agree, run_label)
    plot_codes(plots["codes"], results, run_label)

    talk_row = by_name["crosstalk"]
    talk_folder = run / talk_row["folder"]
    talk_printed = log_figures(talk_folder / "command.log", ["crosstalk_db"])["crosstalk_db"]
    _, talk_params = model_params(talk_folder)
    talk_codes = cosim_results(talk_folder)["codes"]
    say(f"running the model's crosstalk record at {talk_row['where']}")
    talk = plot_crosstalk(plots["crosstalk"], talk_params, talk_codes, talk_printed, talk_row["where"], run_label)

    noise_row = by_name["noise"]
    noise_folder = run / noise_row["folder"]
    noise_printed = log_figures(noise_folder / "command.log", ["noise_uv"])["noise_uv"]
    _, noise_params = model_params(noise_folder)
    if "noise" not in values:
        raise DatasheetError(f"{run / 'spec' / 'values.csv'} holds no values of the noise row")
    noise = plot_noise(plots["noise"], noise_params, noise_printed, noise_row["where"], values["noise"], run_label)
    noise_terms = log_figures(noise_folder / "command.log", [f"noise_{name}_d_uv2" for name in NOISE_TERMS])
    coupling = log_figures(talk_folder / "command.log", ["coupling_ff", "coupling_unshielded_ff",
                                                         "crosstalk_unshielded_db"])
    supply_row = by_name["supply_offset"]
    if supply_row["status"] == "open":
        raise DatasheetError("the run gives no supply_offset figure")
    supply_log = log_figures(run / supply_row["folder"] / "command.log",
                             [f"residual_{c}_{end}_steps" for c in CHANNELS for end in ("low", "high")])

    samples = {}
    for row in rows:
        if row["samples"]:
            samples.setdefault(row["samples"], []).append(f"`{row['name']}`")
    sample_text = "; ".join(f"{count} for {', '.join(names)}" for count, names in sorted(samples.items()))
    pretrim = [value for _, value in values.get("pretrim_offset", [])]
    if not pretrim:
        raise DatasheetError(f"{run / 'spec' / 'values.csv'} holds no values of the pretrim_offset row")
    extras = {
        "plots": plots, "fits": fits, "sample_text": sample_text, "codes": results["codes"], "timed": results["timed"],
        "blume_sp_note": check_inputs_recorded(run, report),
        "pretrim_range": f"{min(pretrim):.2f} to {max(pretrim):.2f} mV",
        "crosstalk_where": talk_row["where"], "crosstalk_folder": Path(talk_row["folder"]).name,
        "crosstalk_db": talk, "noise_where": noise_row["where"], "noise_uv": noise,
        "noise_terms": noise_terms, "coupling": coupling, "supply": supply_row, "supply_steps": supply_log,
    }
    write_document(out, run, str(run), commit_note, report, rows, pins, logic_pins, config["corners"], extras)
    for row in rows:
        shown = f"{row['value_text']} {row['unit']} at {row['where']}" if row["status"] != "open" else "none"
        say(f"{row['name']}: {shown}, {status_text(row)}")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        sys.exit(1)
