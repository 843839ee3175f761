"""Comparator error referred to V1"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wholechip  # noqa: E402

BOLTZMANN = 1.380649e-23
CLOCK = 62.5e-9
FRAME = 8e-6
START = 1e-6
DRIVE_DELAY = 10e-9
EDGE = 1e-9

# Channel A's V1 at its auto-zero sample, and its one-step move, 8 k3 x 1 mV
BASE_V1 = 12e-3
STEP_V1 = 8 * 0.0318 * 1e-3

# Frames of the transient. Each read has its own auto-zero frame, as in calibration: a second
# read after the same auto-zero carries the first read's switch charge (23 uV against 11 uV at
# tt). A read follows its auto-zero after one frame where calibration waits nine; at the fast
# corner the offset moved by about +0.1 uV per microsecond of hold (-2.2, -1.7 and -0.6 uV at
# 4, 8 and 16 us).
AUTO_ZERO_FRAMES = (0, 2)
READS = ((1, +STEP_V1), (3, -STEP_V1))
STOP = START + READS[-1][0] * FRAME + 14 * CLOCK + 100e-9

# Truncation tolerance 1 in place of ngspice's 7: with 7 and a 20 ns step the offset read
# 6.5 uV against 10.9 uV with a 2 ns step, which trtol=1 reaches at 20 ns
MAX_STEP = "20n"
TRUNCATION = ".options trtol=1"

# Read the latch input this long before the latch fires
READ_LEAD = 2e-9

# The offset stores sample the preamp when the reset releases in clock 6 and the latch fires in clock 13
STORE_INTERVAL = 7 * CLOCK

# Nodes that the released reset leaves floating in the noise deck
FLOATING = ["inp", "inn", "i2p", "i2n", "lp", "ln"] + [
    f"xchannel_{channel}.{node}" for channel in "bcd" for node in ("top_p", "top_n", "bot_p", "bot_n")]

WAVES = ["v(v1)", "v(vag)", "v(xdut.xcmp.lp)", "v(xdut.xcmp.ln)", "v(cmp)"]


class ComparatorError(RuntimeError):
    pass


def _number(env, name):
    text = env.get(name)
    if text is None or text == "":
        raise ComparatorError(f"missing environment: {name}")
    try:
        value = float(text)
    except ValueError:
        raise ComparatorError(f"{name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ComparatorError(f"{name} is not finite: {text!r}")
    return value


def _settings(env):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = env.get(name)
        if not path or not Path(path).is_file():
            raise ComparatorError(f"{name} names no file: {path!r}")
    sense = ROOT / "cells" / "sense.sp"
    if not sense.is_file():
        raise ComparatorError(f"missing cell file {sense}")
    return {
        "header": env["SIGNOFF_HEADER"],
        "netlist": env["SIGNOFF_NETLIST"],
        "sense": str(sense),
        "vdd": _number(env, "SIGNOFF_VDD"),
        "vddd": _number(env, "SIGNOFF_VDDD"),
        "temp": _number(env, "SIGNOFF_TEMP"),
    }


def pulses(intervals, high, initial=False):
    """PWL text of a control that is high over each interval, with 1 ns edges."""
    points = [(0.0, high if initial else 0.0)]
    if initial:
        points += [(START - 50e-9, high), (START - 50e-9 + EDGE, 0.0)]
    for begin, end in intervals:
        points += [(begin, 0.0), (begin + EDGE, high), (end, high), (end + EDGE, 0.0)]
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise ComparatorError("control edges overlap")
    return "PWL(" + " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in points) + ")"


def v1_wave():
    """Channel A's V1 against VAG in its slot of each frame, at VAG elsewhere."""
    level = {frame: BASE_V1 for frame in AUTO_ZERO_FRAMES}
    level.update({frame: BASE_V1 + move for frame, move in READS})
    points = [(0.0, 0.0)]
    for frame in sorted(level):
        begin = START + frame * FRAME
        points += [(begin, 0.0), (begin + EDGE, level[frame]), (begin + 2e-6, level[frame]),
                   (begin + 2e-6 + EDGE, 0.0)]
    return "PWL(" + " ".join(f"{t * 1e9:.4f}n {v:.7g}" for t, v in points) + ")"


def _supplies(settings):
    return "\n".join([
        "* Supply the block, its bias and the analog ground, in calibration mode",
        f"vdd vdd 0 {settings['vdd']:g}",
        f"vddd vddd 0 {settings['vddd']:g}",
        "vag_source vag_source 0 1.5",
        "rag vag_source vag 50 noisy=0",
        "cag vag 0 100n",
        "xbias vbn vbp vbcn vbcp vdd 0 bias",
        f"vcal cal 0 {settings['vdd']:g}",
        "vcalb calb 0 0",
    ])


DUT = ("xdut v1 vag sel_a sel_b sel_c sel_d rd_a rd_b rd_c rd_d prst latch cmp cal calb\n"
       "+ vbn vbp vbcn vbcp vddd vdd 0 sense\nccmp cmp 0 10f")


def transient_deck(settings):
    vdd = settings["vdd"]
    frames = [START + k * FRAME for k in range(READS[-1][0] + 1)]
    select = [(t + DRIVE_DELAY, t + DRIVE_DELAY + 15 * CLOCK) for t in frames]
    read = [(frames[k], frames[k] + 14 * CLOCK) if k in AUTO_ZERO_FRAMES
            else (frames[k] + 7 * CLOCK, frames[k] + 14 * CLOCK) for k in range(len(frames))]
    released = [(frames[k] + 13 * CLOCK, frames[k] + 14 * CLOCK) if k in AUTO_ZERO_FRAMES
                else (frames[k] + 6 * CLOCK, frames[k] + 14 * CLOCK) for k in range(len(frames))]
    latch = [(frames[k] + 13 * CLOCK, frames[k] + 14 * CLOCK) for k, _ in READS]

    # The reset is the complement of its release windows
    reset_points = [(0.0, vdd)]
    for begin, end in released:
        reset_points += [(begin, vdd), (begin + EDGE, 0.0), (end, 0.0), (end + EDGE, vdd)]
    reset = "PWL(" + " ".join(f"{t * 1e9:.4f}n {v:g}" for t, v in reset_points) + ")"

    lines = [
        "* Comparator reads of channel A",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {settings['sense']}",
        TRUNCATION,
        _supplies(settings),
        "",
        "* Drive V1 like the first integrator, through 1 kohm and 60 pF",
        f"vv1 v1_source vag {v1_wave()}",
        "rv1 v1_source v1 1k",
        "cv1 v1 0 60p",
        "",
        "* Switch channel A; every switch is closed until 50 ns before the first frame, so that",
        "* the operating point finds a path to every plate",
        f"vsel_a sel_a 0 {pulses(select, vdd, initial=True)}",
        f"vrd_a rd_a 0 {pulses(read, vdd, initial=True)}",
    ]
    for channel in "bcd":
        lines.append(f"vsel_{channel} sel_{channel} 0 {pulses([], vdd, initial=True)}")
        lines.append(f"vrd_{channel} rd_{channel} 0 {pulses([], vdd, initial=True)}")
    lines += [
        f"vprst prst 0 {reset}",
        f"vlatch latch 0 {pulses(latch, vdd)}",
        "",
        DUT,
        "",
        ".control",
        "save " + " ".join(WAVES),
        f"tran 1n {STOP * 1e6:.3f}u 0 {MAX_STEP}",
        "wrdata transient.txt " + " ".join(WAVES),
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_deck(settings):
    vdd = settings["vdd"]
    lines = [
        "* Comparator noise in a read of channel A",
        f".include {settings['header']}",
        f".include {settings['netlist']}",
        f".include {settings['sense']}",
        _supplies(settings),
        "",
        "* Drive V1 through the bench's 1 kohm, silent so that only the block's noise counts",
        f"vv1 v1_source vag dc {BASE_V1:g} ac 1",
        "rv1 v1_source v1 1k noisy=0",
        "cv1 v1 0 60p",
        "",
        "* Hold channel A's read: select and read closed, reset released, latch precharged",
        f"vsel_a sel_a 0 {vdd:g}",
        f"vrd_a rd_a 0 {vdd:g}",
    ]
    for channel in "bcd":
        lines += [f"vsel_{channel} sel_{channel} 0 0", f"vrd_{channel} rd_{channel} 0 0"]
    lines += [
        "vprst prst 0 0",
        "vlatch latch 0 0",
        "",
        DUT,
        "",
        "* Hold the floating plates and stores at VAG through a silent path that opens above a few kHz",
        "* 1 Gohm alone left the operating point to a transient fallback with the stores railed, and",
        "* 10 Mohm alone loads the stores up to 60 kHz, so the inductor in series opens the path.",
    ]
    for index, node in enumerate(FLOATING):
        lines.append(f"lhold_{index} xdut.xcmp.{node} hold_{index} 1k")
        lines.append(f"rhold_{index} hold_{index} vag 10meg noisy=0")
    lines += [
        "",
        ".control",
        "noise v(xdut.xcmp.lp,xdut.xcmp.ln) vv1 dec 20 1k 10g",
        "print @c.xdut.xcmp.xchannel_a.xcap_p.c1[capacitance] @c.xdut.xcmp.xchannel_a.xcap_n.c1[capacitance]",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def check_log(returncode, text, log_path):
    """Refuse a run that failed, stopped or fell back to a transient operating point."""
    if returncode != 0:
        raise ComparatorError(f"ngspice failed (exit {returncode}); see {log_path}")
    for marker in ("Transient op started", "operating point could not", "imestep too small",
                   "simulation(s) aborted", "fatal error"):
        if marker in text:
            raise ComparatorError(f"ngspice: '{marker}'; see {log_path}")
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise ComparatorError(f"ngspice: {errors[0]}; see {log_path}")


def run(deck_path):
    """Run one deck in its folder; return its log text and CPU seconds."""
    deck_path = Path(deck_path)
    log_path = deck_path.with_suffix(".log")
    print(f"running ngspice on {deck_path.name}", flush=True)
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                       stdout=log, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
    except OSError as error:
        raise ComparatorError(f"cannot run ngspice on {deck_path}: {error}") from None
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    check_log(process.returncode, text, log_path)
    print(f"cost of {deck_path.name}: {cpu:.1f} s of CPU", flush=True)
    return text, cpu


def _at(axis, wave, instant):
    if not axis[0] <= instant <= axis[-1]:
        raise ComparatorError(f"instant {instant * 1e6:.4f} us lies outside the record")
    return float(np.interp(instant, axis, wave))


def reads(folder, vddd):
    """Latch input, V1's own move and the decision of each read."""
    time, waves = wholechip.read_wrdata(Path(folder) / "transient.txt", WAVES, rising=True)
    if time[-1] < STOP * (1 - 1e-6):
        raise ComparatorError(f"transient ends at {time[-1] * 1e6:.3f} us, {STOP * 1e6:.3f} us expected "
                              "(truncated)")
    v1 = waves["v(v1)"] - waves["v(vag)"]
    latch_input = waves["v(xdut.xcmp.lp)"] - waves["v(xdut.xcmp.ln)"]
    results = []
    for frame, _ in READS:
        fire = START + frame * FRAME + 13 * CLOCK
        sampled = START + max(k for k in AUTO_ZERO_FRAMES if k < frame) * FRAME + 13 * CLOCK
        level = _at(time, latch_input, fire - READ_LEAD)
        move = _at(time, v1, fire - READ_LEAD) - _at(time, v1, sampled)
        decided = _at(time, waves["v(cmp)"], fire + 50e-9) > vddd / 2
        if decided != (level > 0):
            raise ComparatorError(f"read in frame {frame}: latch input {level * 1e3:.3f} mV "
                                  f"but decided {int(decided)}")
        results.append({"latch_v": level, "move_v": move, "decided": int(decided)})
    return results


def refer(first, second):
    """Gain from V1 to the latch input, and the error referred to V1, from reads of either sign."""
    gain = (first["latch_v"] - second["latch_v"]) / (first["move_v"] - second["move_v"])
    if not math.isfinite(gain) or gain <= 1:
        raise ComparatorError(f"gain from V1 to the latch input is {gain!r}")
    offset = ((first["latch_v"] + second["latch_v"]) / gain - (first["move_v"] + second["move_v"])) / 2
    return gain, offset


def capacitances(text):
    values = []
    for side in ("p", "n"):
        pattern = rf"@c\.xdut\.xcmp\.xchannel_a\.xcap_{side}\.c1\[capacitance\]\s*=\s*(\S+)"
        match = re.search(pattern, text)
        if not match:
            raise ComparatorError(f"noise log gives no capacitance of xcap_{side}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise ComparatorError(f"garbled capacitance of xcap_{side}: {match.group(1)!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ComparatorError(f"capacitance of xcap_{side} is {value!r}")
        values.append(value)
    return values


def temperature(text):
    found = set(re.findall(r"Doing analysis at TEMP = ([-0-9.eE+]+)", text))
    if len(found) != 1:
        raise ComparatorError(f"noise log gives {len(found)} analysis temperatures")
    return float(found.pop())


def stored_noise(frequency, density):
    """Rms latch-input noise, differenced between the offset stores' sample and the decision."""
    grid = np.arange(frequency[0], frequency[-1], 1 / (40 * STORE_INTERVAL))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density ** 2)))
    weight = 4 * np.sin(np.pi * grid * STORE_INTERVAL) ** 2
    return math.sqrt(np.trapezoid(power * weight, grid))


def simulate(env, folder):
    """Offset, noise and gain of the comparator referred to V1, from block runs at this corner."""
    settings = _settings(env)
    work = Path(folder) / "comparator"
    work.mkdir(parents=True, exist_ok=True)
    wholechip.write_spiceinit(work)

    # Run the reads and the noise analysis
    decks = {"comparator_reads": transient_deck(settings), "comparator_noise": noise_deck(settings)}
    logs, runs = {}, {}
    for name, text in decks.items():
        path = work / f"{name}.sp"
        path.write_text(text)
        logs[name], cpu = run(path)
        runs[name] = round(cpu, 2)

    # Refer the latch input to V1 from the two one-step reads
    first, second = reads(work, settings["vddd"])
    for read in (first, second):
        print(f"read: V1 moved {read['move_v'] * 1e6:.2f} uV, latch input {read['latch_v'] * 1e3:.3f} mV, "
              f"decided {read['decided']}", flush=True)
    gain, offset = refer(first, second)

    # Estimate the noise at the decision
    # Devices are silent in transient, so the noise comes from .noise in the read: the latch
    # input's noise, differenced between the offset stores' sample and the decision and referred
    # to V1 by the transient gain, plus the kT/C that the auto-zero pair holds. The kT/C frozen on
    # the preamp inputs and the stores when the reset releases is left out: it is shared onto the
    # 5 pF pair or divided by the gain ahead of it.
    frequency, spectra = wholechip.read_wrdata(work / "noise.txt", ["onoise_spectrum"], rising=True)
    preamp = stored_noise(frequency, spectra["onoise_spectrum"]) / gain
    kelvin = temperature(logs["comparator_noise"]) + 273.15
    if abs(kelvin - 273.15 - settings["temp"]) > 0.01:
        raise ComparatorError(f"noise run at {kelvin - 273.15:g} C, SIGNOFF_TEMP is {settings['temp']:g} C")
    plus, minus = capacitances(logs["comparator_noise"])
    pair = math.sqrt(BOLTZMANN * kelvin * (1 / plus + 1 / minus))
    noise = math.hypot(preamp, pair)
    print(f"noise: preamp {preamp * 1e6:.2f} uV, auto-zero pair {pair * 1e6:.2f} uV "
          f"({plus * 1e12:.3f} and {minus * 1e12:.3f} pF)", flush=True)

    figures = {"offset_v": offset, "noise_v": noise, "gain": gain}
    for key, value in figures.items():
        if not math.isfinite(value):
            raise ComparatorError(f"{key} is {value!r}")
    print(f"comparator: offset {offset * 1e6:.2f} uV, noise {noise * 1e6:.2f} uV rms, "
          f"gain {20 * math.log10(gain):.2f} dB, CPU {sum(runs.values()):.1f} s", flush=True)
    figures["runs"] = runs
    return figures
