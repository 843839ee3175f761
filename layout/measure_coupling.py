# Plate coupling of the drawn integrator core

import itertools
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

import coupling  # noqa: E402
from model import coupling_floor  # noqa: E402

MAGICRC = coupling_floor.KIT / "magic" / "ihp-sg13g2.magicrc"

# The hierarchical extraction's time grows with the square of the halo (29 s at 40 um), so the
# core is flattened first: flat, it takes about a second at any halo here and gives the same
# figures as the hierarchical one at the kit's 8 um.
MAGIC_SCRIPT = """gds readonly true
gds read {gds}
load integrator
flatten integrator_flat
load integrator_flat
extract halo {halo}
puts "coupling: Magic extracts with a halo of [extract halo] um"
extract all
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -o {netlist}
quit -noprompt
"""


def fail(message):
    sys.exit(f"coupling: {message}")


def labelled_copy(source, target, plates, placements):
    """Copy the core with each integrating capacitor's plates named by its place (column, row)."""
    library = gdstk.read_gds(str(source))
    top = next(cell for cell in library.top_level() if cell.name == "integrator")
    (m5_x0, _), _ = plates["m5"]
    (mim_x0, mim_y0), (mim_x1, mim_y1) = plates["mim"]
    if not m5_x0 < mim_x0:
        fail("the bottom plate does not reach beyond the MIM, so it has no place for a label")
    for (column, row), (x, y) in placements.items():
        middle_y = y + (mim_y0 + mim_y1) / 2
        top.add(gdstk.Label(f"top_{column}{row}", (x + (mim_x0 + mim_x1) / 2, middle_y), layer=126, texttype=25))
        top.add(gdstk.Label(f"bottom_{column}{row}", (x + (m5_x0 + mim_x0) / 2, middle_y), layer=67, texttype=25))
    library.write_gds(str(target))


def run_magic(gds, folder, halo):
    """Extract the flattened core with Magic at the halo; returns the netlist's lines and Magic's version."""
    netlist = folder / "integrator_flat.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.name, halo=halo, netlist=netlist.name))
    version = subprocess.run(["magic", "--version"], capture_output=True, text=True, check=True).stdout.strip()
    print(f"coupling: Magic {version} on {gds}, halo {halo} um")
    log = folder / "magic.log"
    with open(log, "w") as out:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                              cwd=folder, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        fail(f"Magic stopped with exit code {done.returncode}, see {log}")
    if f"halo of {halo} um" not in log.read_text():
        fail(f"Magic did not take the halo of {halo} um, see {log}")
    try:
        return coupling.read_netlist(netlist), version
    except ValueError as error:
        fail(f"{error}, see {log}")


def place(net):
    """Column and row of a plate net named by labelled_copy."""
    kind, _, where = net.partition("_")
    if kind not in ("top", "bottom") or len(where) != 2 or not where.isdigit():
        fail(f"plate net {net} carries no label of a place: the labels did not reach the plates")
    return int(where[0]), int(where[1])


def gap_between(first, second):
    """The gap between two places, and whether the first lies left of or below the second."""
    if first[1] == second[1]:
        return "column", first[0] < second[0]
    if first[0] == second[0]:
        return "row", first[1] < second[1]
    return "diagonal", True


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "layout" / "integrator.gds")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else coupling.FIGURES)
    out.unlink(missing_ok=True)
    folder = out.parent / "coupling"
    folder.mkdir(parents=True, exist_ok=True)

    # Read the array from the drawing and set the halo to its pitch
    try:
        plates, placements, _ = coupling_floor.drawn_core(gds, halves=True)
    except coupling_floor.FloorError as error:
        fail(str(error))
    pitch = max(abs(a[axis] - b[axis]) for a, b in itertools.combinations(placements.values(), 2) for axis in (0, 1))
    halo = math.ceil(pitch)
    print(f"coupling: four capacitors at a pitch of {pitch:.2f} um in {gds}")

    # Extract the labelled core
    labelled = folder / "integrator_plates.gds"
    labelled_copy(gds, labelled, plates, placements)
    lines, version = run_magic(labelled, folder, halo)
    try:
        nets, magic_pairs, own = coupling.channel_coupling(lines)
    except ValueError as error:
        fail(f"{error}, in {folder / 'integrator_flat.spice'}")
    places = {c: place(top) for c, (top, bottom) in nets.items()}
    for c, (top, bottom) in nets.items():
        if place(bottom) != places[c]:
            fail(f"channel {c.upper()}'s plates carry the labels of two places ({top}, {bottom})")

    # Solve the field across each gap
    try:
        solve = coupling_floor.solved(gds)
    except coupling_floor.FloorError as error:
        fail(str(error))

    # Join the two per pair of channels
    pairs = {}
    for first, second in itertools.combinations(coupling.CHANNELS, 2):
        gap, in_order = gap_between(places[first], places[second])
        entry = {"gap": gap, "magic": sum(magic_pairs[first + second].values()),
                 "magic_parts": magic_pairs[first + second]}
        if gap != "diagonal":
            shielded = solve["gaps"][gap]["shielded"]
            unshielded = solve["gaps"][gap]["unshielded"]
            entry["field_solve"] = sum(map(sum, shielded))
            entry["unshielded"] = sum(map(sum, unshielded))
            matrix = shielded if in_order else [list(column) for column in zip(*shielded)]
            entry["field_solve_parts"] = {f"{p}{first}-{q}{second}": matrix[i][j]
                                          for i, p in enumerate("xy") for j, q in enumerate("xy")}
        pairs[first + second] = entry

    record = {"gds": str(gds), "magic": version, "halo_um": halo,
              "places": {c: f"column {column}, row {row}" for c, (column, row) in places.items()},
              "own_plates": own, "pairs": pairs, "field_solve": solve}
    used, label, bound = coupling.figures_from(record)
    record["used"] = {"farads": used, "label": label, "unshielded_bound": bound}
    out.write_text(json.dumps(record, indent=1) + "\n")

    print("| Channels | Gap | Magic (fF) | Field solve (fF) | Unshielded (fF) |")
    print("|---|---|---|---|---|")
    for pair, entry in pairs.items():
        solved = [f"{entry[key] * 1e15:.3f}" if key in entry else "-" for key in ("field_solve", "unshielded")]
        print(f"| {pair[0].upper()}-{pair[1].upper()} | {entry['gap']} | {entry['magic'] * 1e15:.3f} | "
              f"{solved[0]} | {solved[1]} |")
    print(f"coupling: used {used * 1e15:.3f} fF, {label}; unshielded bound {bound * 1e15:.3f} fF")
    print(f"coupling: wrote {out}")


if __name__ == "__main__":
    main()
