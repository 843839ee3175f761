"""Plate coupling across the shields, from a field solve"""

import json
import os
import re
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "integrator.gds"
FIGURES = ROOT / "build" / "layout" / "integrator_coupling.json"
EPSILON_0 = 8.854e-12
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
ITF = KIT / "parasitics" / "itf" / "sg13g2_typ.itf"
XSECT = KIT / "klayout" / "tech" / "xsect" / "sg13g2_for_EM.xs"
LAYER = {"mim": (36, 0), "m5": (67, 0), "tm1": (126, 0)}

# Mesh and solver; a mesh twice as fine moved the totals by under 0.2%, a margin of 1000 um by 0.5%
FINE_UM = 0.1
GROWTH = 1.3
COARSE_UM = 4.0
MARGIN_UM = 300.0
ITERATIONS = 20000
TOLERANCE = 1e-9


class FloorError(ValueError):
    pass


def stack(itf=ITF):
    """Dielectric layers (bottom, top, permittivity) and conductor spans (bottom, top) in um above the substrate.

    An ITF file lists its layers from the top down, and a conductor sits on the dielectric listed below it.
    """
    text = Path(itf).read_text()
    entries = re.findall(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", text, re.M)
    layers, conductors, z = [], {}, 0.0
    for kind, name, body in reversed(entries):
        thickness = re.search(r"THICKNESS\s*=\s*([0-9.]+)", body)
        if not thickness:
            raise FloorError(f"{itf}: {name} has no thickness")
        t = float(thickness.group(1))
        if kind == "CONDUCTOR":
            conductors[name] = (z, z + t)
            continue
        permittivity = re.search(r"ER\s*=\s*([0-9.]+)", body)
        if not permittivity:
            raise FloorError(f"{itf}: dielectric {name} has no permittivity")
        layers.append((z, z + t, float(permittivity.group(1))))
        z += t
    for name in ("Metal5", "TopMetal1"):
        if name not in conductors:
            raise FloorError(f"{itf}: no conductor {name}")
    return layers, conductors


def mim_heights(xsect=XSECT):
    """MIM dielectric and top plate thicknesses in um, from the kit's cross-section script."""
    text = Path(xsect).read_text()
    values = {}
    for name in ("t_mimdiel", "t_mim"):
        match = re.search(rf"^\s*{name}\s*=\s*([0-9.]+)", text, re.M)
        if not match:
            raise FloorError(f"{xsect}: no {name}")
        values[name] = float(match.group(1))
    return values["t_mimdiel"], values["t_mim"]


def heights(itf=ITF, xsect=XSECT):
    """The dielectric stack, and the bottom and top in um of Metal5, the MIM top plate and TopMetal1."""
    layers, conductors = stack(itf)
    dielectric, plate = mim_heights(xsect)
    metal5 = conductors["Metal5"]
    mim = (round(metal5[1] + dielectric, 6), round(metal5[1] + dielectric + plate, 6))
    return layers, {"m5": metal5, "mim": mim, "tm1": conductors["TopMetal1"]}


def boxes(polygons, layer):
    return [p.bounding_box() for p in polygons if (p.layer, p.datatype) == LAYER[layer]]


# Halves of one capacitor, stacked with their plates joined, lie at most this far apart
HALF_GAP_UM = 3.0


def stacks(references, height):
    """References of one MIM cell grouped into capacitors: halves stacked at one x, each group's lowest first."""
    groups = []
    for reference in sorted(references, key=lambda r: (round(r.origin[0], 4), r.origin[1])):
        last = groups[-1][-1] if groups else None
        if last is not None and round(last.origin[0], 4) == round(reference.origin[0], 4) and \
                0 < reference.origin[1] - last.origin[1] - height <= HALF_GAP_UM:
            groups[-1].append(reference)
        else:
            groups.append([reference])
    return groups


def drawn_core(gds=GDS, halves=False):
    """The integrating capacitors as drawn: their plates, placements and the shield strips.

    Each capacitor is one MIM cell or that cell's halves stacked with a small gap. Returns the
    plates (layer -> box from the capacitor's origin, over all its halves, or with halves=True
    the lowest half's alone), the placements (column, row) -> origin of the lowest half, and for
    the column gap (axis 0) and the row gap (axis 1) the shield's spans across the gap on Metal5
    and TopMetal1.
    """
    import gdstk

    if not Path(gds).exists():
        raise FloorError(f"{gds} is missing: run make layout")
    top = [cell for cell in gdstk.read_gds(str(gds)).top_level() if cell.name == "integrator"]
    if not top:
        raise FloorError(f"{gds} holds no cell integrator")
    top = top[0]

    # Take the MIM cell whose stacks form a 2 x 2 array as the integrating capacitors
    placed = {}
    for reference in top.references:
        if boxes(reference.cell.polygons, "mim"):
            placed.setdefault(reference.cell.name, []).append(reference)
    arrays = []
    for references in placed.values():
        mim = boxes(references[0].cell.polygons, "mim")[0]
        groups = stacks(references, mim[1][1] - mim[0][1])
        columns = {round(g[0].origin[0], 4) for g in groups}
        rows = {round(g[0].origin[1], 4) for g in groups}
        if len(groups) == 4 and len(columns) == 2 and len(rows) == 2 and len({len(g) for g in groups}) == 1:
            arrays.append(groups)
    if len(arrays) != 1:
        raise FloorError(f"{gds}: expected one MIM cell whose capacitors form a 2 x 2 array, found {sorted(placed)}")
    groups = arrays[0]
    references = [reference for group in groups for reference in group]
    if any(r.rotation or r.x_reflection or r.magnification != 1 for r in references):
        raise FloorError(f"{gds}: an integrating capacitor is rotated, mirrored or scaled")
    rise = groups[0][-1].origin[1] - groups[0][0].origin[1]
    plates = {}
    for layer in LAYER:
        found = boxes(references[0].cell.polygons, layer)
        if len(found) != 1:
            raise FloorError(f"{gds}: {references[0].cell.name} has {len(found)} shapes on {layer}, expected one")
        (x0, y0), (x1, y1) = found[0]
        plates[layer] = found[0] if halves else ((x0, y0), (x1, y1 + rise))
    columns = sorted({round(g[0].origin[0], 4) for g in groups})
    rows = sorted({round(g[0].origin[1], 4) for g in groups})
    placements = {(columns.index(round(g[0].origin[0], 4)), rows.index(round(g[0].origin[1], 4))): tuple(g[0].origin)
                  for g in groups}

    # Find the strips that run the whole length of each gap
    whole = {layer: box for layer, box in plates.items()}
    if halves:
        whole = {layer: ((x0, y0), (x1, y1 + rise)) for layer, ((x0, y0), (x1, y1)) in plates.items()}
    shields = {}
    for axis, origins in ((0, columns), (1, rows)):
        across = 1 - axis
        others = rows if axis == 0 else columns
        low = origins[0] + max(box[1][axis] for box in whole.values())
        high = origins[1] + min(box[0][axis] for box in whole.values())
        reach = (others[0] + whole["m5"][0][across], others[1] + whole["m5"][1][across])
        shields[axis] = {layer: [(box[0][axis], box[1][axis]) for box in boxes(top.polygons, layer)
                                 if box[0][axis] >= low and box[1][axis] <= high
                                 and box[0][across] <= reach[0] and box[1][across] >= reach[1]]
                         for layer in ("m5", "tm1")}
    return plates, placements, shields


def sections(gds=GDS):
    """Cross-sections through the column gap and the row gap, each with its facing length in um."""
    plates, placements, shields = drawn_core(gds)
    result = {}
    for axis, name in ((0, "column"), (1, "row")):
        across = 1 - axis
        origins = sorted({origin[axis] for origin in placements.values()})
        spans = {layer: [(origin + box[0][axis], origin + box[1][axis]) for origin in origins]
                 for layer, box in plates.items()}
        length = plates["m5"][1][across] - plates["m5"][0][across]
        result[name] = {"plates": spans, "shield": shields[axis], "length_um": length}
    return result


def mesh(edges, low, high):
    """Mesh lines from low to high, FINE_UM apart at every edge and growing away from it up to COARSE_UM."""
    edges = sorted({round(e, 6) for e in edges if low <= e <= high} | {low, high})
    lines = [edges[0]]
    for start, end in zip(edges, edges[1:]):
        width = end - start
        steps, h, grown = [], FINE_UM, 0.0
        while grown + 2 * h < width / 2:
            steps.append(h)
            grown += h
            h = min(h * GROWTH, COARSE_UM)
        middle = width - 2 * grown
        count = max(1, int(np.ceil(middle / h - 1e-9)))
        position = start
        for piece in (steps + [middle / count] * count + steps[::-1])[:-1]:
            position += piece
            lines.append(position)
        lines.append(end)
    return np.array(lines)


def capacitance(conductors, layers, driven, sensed):
    """Coupling in F per um of length between each driven and each sensed conductor of a cross-section.

    conductors maps a name to rectangles ((x0, x1), (z0, z1)) in um; the one named ground and the
    substrate at z = 0 are grounded. The dielectric layers are (bottom, top, permittivity), the top one
    reaching up to the domain's edge. The domain's sides and top carry no normal field.
    """
    x_edges = [x for shapes in conductors.values() for (span, _) in shapes for x in span]
    z_edges = [z for shapes in conductors.values() for (_, span) in shapes for z in span]
    z_edges += [z for layer in layers for z in layer[:2]]
    x = mesh(x_edges, min(x_edges) - MARGIN_UM, max(x_edges) + MARGIN_UM)
    z = mesh(z_edges, 0.0, max(z_edges) + MARGIN_UM)
    dx, dz = np.diff(x), np.diff(z)

    # Permittivity of each cell
    middle = (z[:-1] + z[1:]) / 2
    relative = np.full(len(middle), layers[-1][2])
    for bottom, top, er in layers:
        relative[(middle >= bottom) & (middle < top)] = er
    cell = EPSILON_0 * np.broadcast_to(relative, (len(dx), len(dz)))

    # Conductance of each grid edge through the half cells on either side of it
    below, above = np.concatenate([[0], dz / 2]), np.concatenate([dz / 2, [0]])
    padded = np.pad(cell, ((0, 0), (1, 1)))
    horizontal = (padded[:, :-1] * below + padded[:, 1:] * above) / dx[:, None]
    before, after = np.concatenate([[0], dx / 2]), np.concatenate([dx / 2, [0]])
    padded = np.pad(cell, ((1, 1), (0, 0)))
    vertical = (padded[:-1, :] * before[:, None] + padded[1:, :] * after[:, None]) / dz[None, :]

    # Mark the nodes of every conductor
    names = list(conductors)
    if "ground" not in names:
        names.append("ground")
    owner = np.full((len(x), len(z)), -1)
    for index, name in enumerate(names):
        for (x0, x1), (z0, z1) in conductors.get(name, []):
            owner[np.ix_((x >= x0 - 1e-9) & (x <= x1 + 1e-9), (z >= z0 - 1e-9) & (z <= z1 + 1e-9))] = index
    owner[:, 0] = names.index("ground")
    free = owner < 0

    def outflow(phi):
        flow = np.zeros_like(phi)
        step = horizontal * (phi[:-1, :] - phi[1:, :])
        flow[:-1, :] += step
        flow[1:, :] -= step
        step = vertical * (phi[:, :-1] - phi[:, 1:])
        flow[:, :-1] += step
        flow[:, 1:] -= step
        return flow

    diagonal = np.zeros(owner.shape)
    diagonal[:-1, :] += horizontal
    diagonal[1:, :] += horizontal
    diagonal[:, :-1] += vertical
    diagonal[:, 1:] += vertical
    diagonal[~free] = 1.0

    # Conjugate gradients on the free nodes, one solve for each driven conductor at 1 V
    result = np.zeros((len(driven), len(sensed)))
    for row, name in enumerate(driven):
        fixed = (owner == names.index(name)).astype(float)
        residual = np.where(free, -outflow(fixed), 0.0)
        start = np.sqrt(np.sum(residual ** 2))
        phi = np.zeros_like(fixed)
        scaled = residual / diagonal
        direction = scaled.copy()
        product = np.sum(residual * scaled)
        for _ in range(ITERATIONS):
            image = np.where(free, outflow(direction), 0.0)
            alpha = product / np.sum(direction * image)
            phi += alpha * direction
            residual -= alpha * image
            if np.sqrt(np.sum(residual ** 2)) <= TOLERANCE * start:
                break
            scaled = residual / diagonal
            updated = np.sum(residual * scaled)
            direction = scaled + (updated / product) * direction
            product = updated
        else:
            raise FloorError(f"the field solve did not converge in {ITERATIONS} iterations")
        charge = outflow(phi + fixed)
        for column, other in enumerate(sensed):
            result[row, column] = -np.sum(charge[owner == names.index(other)]) * 1e-6
    return result


def section_coupling(section, layers, plate_heights, shielded=True):
    """Coupling in F per um between the plates on the two sides of a gap, with or without its shield.

    Rows are the left top and bottom plates, columns the right ones. The top plate is the MIM with the
    TopMetal1 over it and the bottom plate is Metal5. TopMetal1 is treated as solid over the MIM, since
    the MIM vias under it lie inside the capacitor and take no part in the field across the gap.
    """
    plates = section["plates"]
    conductors = {}
    for side, name in ((0, "left"), (1, "right")):
        conductors[f"top_{name}"] = [(plates[layer][side], plate_heights[layer]) for layer in ("mim", "tm1")]
        conductors[f"bottom_{name}"] = [(plates["m5"][side], plate_heights["m5"])]
    conductors["ground"] = []
    if shielded:
        conductors["ground"] = [(strip, plate_heights[layer]) for layer in ("m5", "tm1")
                                for strip in section["shield"][layer]]
    return capacitance(conductors, layers, ("top_left", "bottom_left"), ("top_right", "bottom_right"))


def solved(gds=GDS, itf=ITF, xsect=XSECT, progress=print):
    """Plate coupling (F) across the column and the row gap of the drawn core, with and without shields."""
    layers, plate_heights = heights(itf, xsect)
    result, done = {}, {}
    for name, section in sections(gds).items():
        if not all(section["shield"].values()):
            raise FloorError(f"{gds}: no shield on Metal5 and TopMetal1 along the {name} gap")

        # Solve a gap once when the other one has the same cross-section
        offset = section["plates"]["m5"][0][0]
        key = json.dumps({"length": round(section["length_um"], 4),
                          "plates": {k: [[round(v - offset, 4) for v in span] for span in spans]
                                     for k, spans in section["plates"].items()},
                          "shield": {k: [[round(v - offset, 4) for v in span] for span in spans]
                                     for k, spans in section["shield"].items()}}, sort_keys=True)
        if key not in done:
            figures = {}
            for shielded in (True, False):
                progress(f"coupling: field solve across the {name} gap, {'with' if shielded else 'without'} its shield")
                figures["shielded" if shielded else "unshielded"] = \
                    (section_coupling(section, layers, plate_heights, shielded) * section["length_um"]).tolist()
            done[key] = figures
        result[name] = {"length_um": section["length_um"], **done[key]}
    return {"itf": str(itf), "xsect": str(xsect), "heights_um": plate_heights, "gaps": result}


def estimate(path=FIGURES):
    """Largest field-solved coupling between two side-by-side channels of the drawn core, F."""
    if not Path(path).exists():
        raise FloorError(f"{path} is missing: run make layout")
    gaps = json.loads(Path(path).read_text())["field_solve"]["gaps"]
    return max(sum(map(sum, gap["shielded"])) for gap in gaps.values())
