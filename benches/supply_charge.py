#!/usr/bin/env python3
"""Calibration residual against the supply"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import wholechip as wc
from model import blocks, residual

# Ends of the specification's supply range, and the level that a held group keeps
SUPPLIES = (3.0, 3.6)
HELD_V = 3.3

# Read X1 against VAG over the last 300 ns of channel A's P1, once the OTA has settled
X1_WINDOW_S = 300e-9
X1_LEAD_S = 40e-9

# Switch groups, each the control ports of one or more instances of blume_int1 that are driven
# from a level shifter and driver on the held supply in a group run. The reset lines stay put,
# since they are static through the calibration. The sense group holds the comparator's own
# supply too, because its select gates and read switches are driven inside it.
GROUPS = {
    "channel": {"xint1": [f"{tap}_{c}" for c in wc.CHANNELS for tap in ("p1e", "p1eb", "p1l", "p1lb")]},
    "clamp": {"xint1": ["k1e", "k1eb"]},
    "flip": {"xhold": [f"{tap}_{c}" for c in wc.CHANNELS
                       for tap in ("p1l", "p1lb", "p2l", "p2lb", "se", "seb", "sl", "slb")]},
    "dac": {f"xdac_{c}": [f"{tap}_{c}" for tap in ("p1l", "p1lb", "p2l", "p2lb")] for c in wc.CHANNELS},
    "sense": {"xsense": [f"p1l_{c}" for c in wc.CHANNELS] + [f"h_rd_{c}" for c in wc.CHANNELS]
              + ["h_prst", "h_latch", "vdd"]},
}
GROUP_NAMES = {
    "channel": "INT1 channel switches",
    "clamp": "INT1 CDS clamp",
    "flip": "C3 flip hold",
    "dac": "DAC top-plate switches",
    "sense": "comparator and its read path",
    "all": "every group at once",
}

# Logic input behind each driven control, and whether its driver takes the shifter's complement
DRIVEN = {"p1": ("p1", False), "p2": ("p2", False), "s": ("slot", False), "k1": ("clamp1_n", True)}
SHIFTED = {"rd": "rd", "prst": "prst_n", "latch": "latch"}


class SupplyError(wc.BenchError):
    pass


def header_at(text, vdd):
    """The corner's header with its supply parameter set to vdd."""
    pattern = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise SupplyError("the corner's header sets no single .param vdd")
    return pattern.sub(f".param vdd={vdd:g}", text)


def held_net(port):
    """Name of the held copy of a control net, and the instances that make it."""
    if port == "vdd":
        return "vheld", []

    # Shifter outputs that the sense path takes directly
    match = re.fullmatch(r"h_(rd|prst|latch)(_[abcd])?", port)
    if match:
        kind, suffix = match.group(1), match.group(2) or ""
        logic = SHIFTED[kind] + suffix
        out, complement = f"held_h_{logic}", f"held_hb_{logic}"
        maker = f"xheld_lu_{logic} {logic} {out} {complement} vddd vheld vss level_up"
        # The preamp reset is the shifter's complementary output, so that a low prst_n resets
        return (complement if kind == "prst" else out), [maker]

    # Driver taps: early, early bar, late, late bar
    match = re.fullmatch(r"(p1|p2|k1|s)(eb|e|lb|l)(_[abcd])?", port)
    if not match:
        raise SupplyError(f"no held copy of {port}")
    stem, _, suffix = match.group(1), match.group(2), match.group(3) or ""
    logic, takes_complement = DRIVEN[stem]
    logic += suffix
    out, complement = f"held_h_{logic}", f"held_hb_{logic}"
    taps = " ".join(f"held_{stem}{tap}{suffix}" for tap in ("e", "eb", "l", "lb"))
    makers = [f"xheld_lu_{logic} {logic} {out} {complement} vddd vheld vss level_up",
              f"xheld_dr_{logic} {complement if takes_complement else out} {taps} vheld vss driver"]
    return f"held_{port}", makers


def held_cell(text, groups):
    """blume_int1 with the named groups' controls made on a supply held at HELD_V."""
    lines = blocks.logical_lines(text)
    makers, seen = [], set()
    for group in groups:
        for instance, ports in GROUPS[group].items():
            index = next((i for i, line in enumerate(lines) if line.split()[:1] == [instance]), None)
            if index is None:
                raise SupplyError(f"blume_int1 has no instance {instance}")
            fields = lines[index].split()
            for port in ports:
                if fields[1:].count(port) != 1:
                    raise SupplyError(f"{instance} does not take {port} exactly once")
                net, made = held_net(port)
                fields[fields.index(port, 1)] = net
                for line in made:
                    if line.split()[0] not in seen:
                        seen.add(line.split()[0])
                        makers.append(line)
            lines[index] = " ".join(fields)
    end = next((i for i, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if end is None:
        raise SupplyError("blume_int1 has no .ends")
    held = [f"* Controls of the held groups on their own {HELD_V:g} V supply",
            f"vheld_source vheld vss {HELD_V:g}"] + makers
    return "\n".join(lines[:end] + held + lines[end:]) + "\n"


def write_run(env, folder, vdd, groups):
    """One calibration block run at vdd with the named groups held; returns the deck."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_at(Path(env["SIGNOFF_HEADER"]).read_text(), vdd))
    run_env = dict(env, SIGNOFF_HEADER=str(header))
    deck = residual.write_deck(run_env, folder, "cal")
    text = deck.read_text()

    # Save X1 beside the residual's own waveforms
    text = text.replace(".save ", ".save v(xdut.x1) ", 1)
    text = re.sub(r"^(wrdata residual_cal\.txt .*)$", r"\1\nwrdata x1_cal.txt v(xdut.x1) v(vag) v(xdut.p1e_a)",
                  text, count=1, flags=re.M)
    if groups:
        cell = folder / "blume_int1_held.sp"
        cell.write_text(held_cell((ROOT / "cells" / "blume_int1.sp").read_text(), groups))
        original = f".include {ROOT / 'cells' / 'blume_int1.sp'}"
        if text.count(original) != 1:
            raise SupplyError("the residual deck does not include blume_int1 once")
        text = text.replace(original, f".include {cell}")
    deck.write_text(text)
    return deck


def x1_offset(path, vdd):
    """X1 less VAG over the end of channel A's last whole P1."""
    time, waves = wc.read_wrdata(path, ["x1", "vag", "p1e_a"])
    falls = residual.demux.falling_edges(time, waves["p1e_a"], vdd / 2)
    falls = falls[falls < time[-1] - residual.AFTER_S]
    if not falls.size:
        raise SupplyError(f"{path}: no end of channel A's P1")
    end = falls[-1] - X1_LEAD_S
    inside = (time > end - X1_WINDOW_S) & (time < end)
    if inside.sum() < 3:
        raise SupplyError(f"{path}: too few points in channel A's P1")
    return float(np.mean(waves["x1"][inside] - waves["vag"][inside]))


def sensitivity(low, high, supplies=SUPPLIES):
    """Change of a figure per volt between the two supplies."""
    return (high - low) / (supplies[1] - supplies[0])


def shares(base, held):
    """Each group's share of the base sensitivity: what holding its gate swing takes away."""
    return {group: base - value for group, value in held.items()}


def capacitors(env, folder):
    """CI of each channel at the corner and the DAC step as a voltage across CI."""
    runner = blocks.Runner(env, folder)
    caps = blocks.caps_deck(runner)
    units = blocks.dac_units()
    swing = blocks.board_level("vtrp_src") - blocks.board_level("vtrn_src")
    result = {}
    for c in wc.CHANNELS:
        _, _, width, length = blocks.cap_size(blocks.CELLS / "integrator.sp", "integrator", f"xci{c}")
        drawn = drawn_cmim(blocks.spice_number(width), blocks.spice_number(length))
        # The DAC unit is drawn against the same area and perimeter figures as CI, so the ratio
        # holds at every corner of the MIM capacitance
        result[c] = {"ci": caps[f"ci1_{c}"], "step_v": units[c] * swing / drawn}
    return result


def drawn_cmim(width, length):
    """cap_cmim from the figures that the DAC units are drawn against: 1.5 fF/um2, 0.04 fF/um."""
    return 1.5e-3 * width * length + 0.04e-9 * 2 * (width + length)


def run_case(env, folder, groups, label):
    """Run one case at both supplies and return each channel's charge and X1 at each."""
    decks = [write_run(env, folder / f"{label}_{vdd:g}v", vdd, groups) for vdd in SUPPLIES]
    print(f"supply_charge: {GROUP_NAMES.get(label, label)}, {SUPPLIES[0]:g} and {SUPPLIES[1]:g} V", flush=True)
    attempts = wc.run_ngspice_parallel(decks)
    result = {}
    for vdd, deck in zip(SUPPLIES, decks):
        charges = residual.read_run(deck.parent / "residual_cal.txt", "cal", vdd)
        result[vdd] = {"int1": {c: charges[c]["int1"] for c in wc.CHANNELS},
                       "x1": x1_offset(deck.parent / "x1_cal.txt", vdd)}
    result["attempts"] = attempts
    return result


def steps_of(case, caps, vdd, c):
    return case[vdd]["int1"][c] / caps[c]["step_v"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--groups", action="store_true", help="also hold each switch group in turn")
    args = parser.parse_args()
    env = wc.environment()
    folder = Path(env["SIGNOFF_DIR"])

    # Read the capacitors at this corner
    caps = capacitors(env, folder)
    print("supply_charge: CI " + ", ".join(f"{c} {caps[c]['ci'] * 1e12:.3f} pF" for c in wc.CHANNELS)
          + f"; A's step {caps['a']['step_v'] * caps['a']['ci'] * 1e18:.1f} aC", flush=True)

    # Run the chip at both ends of the supply range
    base = run_case(env, folder, [], "base")
    slopes = {}
    for c in wc.CHANNELS:
        low, high = (steps_of(base, caps, vdd, c) for vdd in SUPPLIES)
        charge = [base[vdd]["int1"][c] * caps[c]["ci"] * 1e18 for vdd in SUPPLIES]
        slopes[c] = sensitivity(low, high)
        print(f"channel {c}: residual {charge[0]:+.0f} aC ({low:+.2f} steps) at {SUPPLIES[0]:g} V, "
              f"{charge[1]:+.0f} aC ({high:+.2f} steps) at {SUPPLIES[1]:g} V, {slopes[c]:+.2f} mV/V at the output",
              flush=True)
        print(f"residual_{c}_low_steps = {low:.4f}")
        print(f"residual_{c}_high_steps = {high:.4f}")
    x1 = [base[vdd]["x1"] * 1e3 for vdd in SUPPLIES]
    print(f"supply_charge: X1 sits {x1[0]:+.3f} mV from VAG at {SUPPLIES[0]:g} V and {x1[1]:+.3f} mV at "
          f"{SUPPLIES[1]:g} V in channel A's P1", flush=True)
    print(f"supply_offset_signed_mv_per_v = {slopes['a']:.3f}")
    print(f"supply_offset_mv_per_v = {abs(slopes['a']):.3f}")
    print(f"supply_attempts = {base['attempts']}")

    # Hold each group's gate swing in turn while the chip's supply moves
    if args.groups:
        held = {}
        for group in list(GROUPS) + ["all"]:
            case = run_case(env, folder, list(GROUPS) if group == "all" else [group], group)
            held[group] = {c: sensitivity(*(steps_of(case, caps, vdd, c) for vdd in SUPPLIES)) for c in wc.CHANNELS}
            held[group]["x1"] = sensitivity(*(case[vdd]["x1"] * 1e3 for vdd in SUPPLIES))
            print(f"supply_charge: {GROUP_NAMES[group]} held: " + ", ".join(
                f"{c} {held[group][c]:+.2f}" for c in wc.CHANNELS) + " mV/V", flush=True)
        for c in wc.CHANNELS:
            split = shares(slopes[c], {g: held[g][c] for g in held})
            print(f"channel {c}: share of " + ", ".join(f"{g} {v:+.2f}" for g, v in split.items())
                  + f" of {slopes[c]:+.2f} mV/V", flush=True)
            for group, value in split.items():
                print(f"share_{group}_{c}_mv_per_v = {value:.3f}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"supply_charge: the simulations took {used.ru_utime + used.ru_stime:.0f} s of CPU", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (wc.BenchError, blocks.BlockError, ValueError) as error:
        wc.fail(error)
