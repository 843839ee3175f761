# Coupling between the channels' capacitor plates

import itertools
import json
import re
import sys
from pathlib import Path

CHANNELS = "abcd"
FIGURES = Path(__file__).resolve().parent.parent / "build" / "layout" / "integrator_coupling.json"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    number, unit = match.groups()
    if unit and unit[0].lower() not in SUFFIX:
        raise ValueError(f"unknown unit in {text}")
    return float(number) * (SUFFIX[unit[0].lower()] if unit else 1.0)


def plate_capacitances(lines):
    """Capacitance in farads between every two plate nets (xa, ya, xb, ...) that a netlist joins."""
    plates = {f"{plate}{c}" for c in CHANNELS for plate in "xy"}
    found = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line with too few fields: {line.strip()}")
        a, b = words[1].lower(), words[2].lower()
        if a in plates and b in plates:
            key = tuple(sorted((a, b)))
            found[key] = found.get(key, 0.0) + value(words[3])
    return found


def channel_pairs(found):
    """Sum of the plate-to-plate capacitance for each pair of channels, with its four parts."""
    pairs = {}
    for first, second in itertools.combinations(CHANNELS, 2):
        parts = {f"{p}{first}-{q}{second}": found.get(tuple(sorted((f"{p}{first}", f"{q}{second}"))), 0.0)
                 for p in "xy" for q in "xy"}
        pairs[first + second] = parts
    return pairs


def plate_nets(lines):
    """Each channel's top and bottom plate nets in a netlist, found through its switches.

    The early switch's NMOS (gate e<c>) joins x to the top plate and the late switch's NMOS
    (gate l<c>) joins out to the bottom plate, and the two must be one cap_cmim's terminals.
    """
    devices = [line.split() for line in lines if line[:1] in "xX"]
    capacitors = {tuple(words[1:3]) for words in devices if len(words) > 3 and words[3] == "cap_cmim"}
    nets = {}
    for c in CHANNELS:
        found = {}
        for plate, gate, side in (("top", f"e{c}", "x"), ("bottom", f"l{c}", "out")):
            joined = {words[1] if words[3] == side else words[3] for words in devices
                      if len(words) > 5 and words[5].endswith("nmos") and words[2] == gate and side in (words[1], words[3])}
            if len(joined) != 1:
                raise ValueError(f"{len(joined)} nets joined to {side} by a switch with gate {gate}, expected one")
            found[plate] = joined.pop()
        if (found["top"], found["bottom"]) not in capacitors:
            raise ValueError(f"channel {c.upper()}: {found['top']} and {found['bottom']} are no cap_cmim's plates")
        nets[c] = (found["top"], found["bottom"])
    return nets


def read_netlist(path):
    """Lines of an extracted netlist; a missing or empty file, or one with no capacitor, stops here."""
    if not Path(path).exists():
        raise ValueError(f"{path} is missing")
    lines = Path(path).read_text().splitlines()
    if not any(line[:1] in "cC" for line in lines):
        raise ValueError(f"{path} holds no capacitor")
    return lines


def channel_coupling(lines):
    """Plate-to-plate capacitance of every pair of channels and across each channel's own plates, F."""
    nets = plate_nets(lines)
    rename = {net: f"{plate}{c}" for c, pair in nets.items() for plate, net in zip("xy", pair)}
    renamed = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "cC" and len(words) >= 3:
            words[1:3] = [rename.get(word, word) for word in words[1:3]]
        renamed.append(" ".join(words))
    found = plate_capacitances(renamed)
    own = {c: found[(f"x{c}", f"y{c}")] for c in CHANNELS if (f"x{c}", f"y{c}") in found}
    if len(own) != len(CHANNELS):
        raise ValueError(f"no capacitance across the plates of channels {sorted(set(CHANNELS) - set(own))}")
    if not any(key[0][1] != key[1][1] for key in found):
        raise ValueError("no capacitance listed between two channels' plates: the halo did not reach")
    return nets, channel_pairs(found), own


def figures(path=FIGURES):
    """(used F, label, unshielded bound F): the plate coupling between two side-by-side channels.

    Used is the larger of Magic's figure and the field solve's for each side-by-side pair, taken
    over the pairs; the bound is the field solve with the shields left out. make layout writes path.
    """
    if not Path(path).exists():
        raise ValueError(f"{path} is missing: run make layout")
    try:
        return figures_from(json.loads(Path(path).read_text()))
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: {error!r}") from error


def figures_from(record):
    """figures() on a record that make layout wrote."""
    side = {pair: entry for pair, entry in record["pairs"].items() if entry["gap"] != "diagonal"}
    if not side:
        raise ValueError("no side-by-side pair")
    used = {pair: max(entry["magic"], entry["field_solve"]) for pair, entry in side.items()}
    pair = max(used, key=used.get)
    entry = side[pair]
    name = f"{pair[0].upper()}-{pair[1].upper()}"
    if entry["field_solve"] >= entry["magic"]:
        label = (f"field solve across the shield, {name} {entry['field_solve'] * 1e15:.3f} fF "
                 f"(Magic at a {record['halo_um']:g} um halo: {entry['magic'] * 1e15:.3f} fF, "
                 f"its fringe ends at the shield)")
    else:
        label = f"Magic at a {record['halo_um']:g} um halo, {name} {entry['magic'] * 1e15:.3f} fF"
    return used[pair], label, max(entry["unshielded"] for entry in side.values())


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/integrator.spice"
    print(f"coupling: reading {path}")
    with open(path) as netlist:
        lines = netlist.readlines()
    found = plate_capacitances(lines)
    if not any(key[0][1] == key[1][1] for key in found):
        sys.exit("coupling: no capacitance across a channel's own plates, so this is no extracted core")
    print("| Channels | Top to top | Top to bottom | Bottom to top | Bottom to bottom | Total (fF) |")
    print("|---|---|---|---|---|---|")
    for pair, parts in channel_pairs(found).items():
        cells = " | ".join(f"{farads * 1e15:.3f}" for farads in parts.values())
        print(f"| {pair[0].upper()}-{pair[1].upper()} | {cells} | {sum(parts.values()) * 1e15:.3f} |")
    for c in CHANNELS:
        print(f"coupling: {c.upper()} own plates {found.get(('x' + c, 'y' + c), 0.0) * 1e15:.2f} fF beside its cap_cmim")


if __name__ == "__main__":
    main()
