# Coupling between the channels' capacitor plates

import itertools
import re
import sys

CHANNELS = "abcd"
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
