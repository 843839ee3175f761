# Integrator core layout

import math
import os
import subprocess
import sys

import gdstk

BUILD = "build/layout"
PCELLS = f"{BUILD}/pcells"
CHANNELS = "abcd"

LAYER = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]
PITCH = 0.7  # stub and track pitch, 0.3 wires with 0.4 via pads
# One MIM may not exceed 5625 um2, so each CI and each Miller capacitor is drawn as two halves,
# one above the other, with their plates joined across this gap
HALF_GAP = 2.0
WIRE = 0.3

top = gdstk.Cell("integrator")
library = gdstk.Library("blume", unit=1e-6, precision=1e-9)


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                            layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, low, high):
    """Vias from metal `low` up to metal `high` at one point, with pads on every metal."""
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        square(METALS[level], x, y, 0.3 if level == 0 else 0.4)
        if level < last:
            square(f"v{level + 1}", x, y, 0.19)


def top_via(x, y):
    """Metal5 to TopMetal1."""
    square("m5", x, y, 0.7)
    square("tv1", x, y, 0.42)
    square("tm1", x, y, 1.7)


# Kit devices
made = {}


def pcell(kind, **params):
    """Make one kit PCell with KLayout, alone in its own run, and read it back."""
    name = "_".join([kind] + [f"{key}{value}" for key, value in params.items()]).replace(".", "p")
    if name in made:
        return made[name]
    path = f"{PCELLS}/{name}.gds"
    text = ",".join(f"{key}={value}" for key, value in params.items())
    # Reuse a device made by an earlier run, since its name holds every parameter
    if not os.path.exists(path) or os.path.getmtime(path) < os.path.getmtime("layout/pcell.py"):
        subprocess.run(["klayout", "-zz", "-rd", f"name={name}", "-rd", f"pcell={kind}", "-rd", f"params={text}",
                        "-rd", f"out={path}", "-r", "layout/pcell.py"], check=True,
                       env={**os.environ, "KLAYOUT_PATH": f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"})
    source = gdstk.read_gds(path).cells
    cell = gdstk.Cell(name)
    # Drop pin shapes and texts so that only the top cell's labels name nets
    for polygon in next(c for c in source if c.name == name).polygons:
        if polygon.datatype != 2 and polygon.layer != 63:
            cell.add(polygon)
    library.add(cell)
    made[name] = cell
    return cell


def shapes(cell, layer):
    return sorted((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYER[layer]),
                  key=lambda box: box[0][0])


# Track of every net in the channel
tracks = {}
pins = {}  # net -> list of (x, y where its stub starts, metal of the stub)


def pin(net, x, y, layer):
    pins.setdefault(net, []).append((x, y, layer))


class Mos:
    """A kit MOS with its stripes (source, drain) and finger gates given as nets."""

    def __init__(self, kind, w, l, ng, stripes, gates, order=None):
        self.cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.stripes, self.gates = stripes, gates
        self.finger = w / ng
        self.width = max(box[1][0] for box in shapes(self.cell, "activ"))
        self.terminals = list(dict.fromkeys(gates + stripes))
        # Stub positions left to right; a vss entry that is no terminal is a guard stub
        self.order = order or self.terminals
        if sorted(n for n in self.order if n in self.terminals) != sorted(self.terminals):
            sys.exit(f"layout: stub order {self.order} does not hold the terminals {self.terminals}")
        self.footprint = max(self.width + 0.4, PITCH * len(self.order) + 0.1)

    def place(self, x, y, stub):
        """Place the footprint's left edge at x and the active's bottom at y, with terminals up on metal stub."""
        left = x + (self.footprint - self.width) / 2
        top.add(gdstk.Reference(self.cell, (left, y)))
        w = self.finger
        stub_x = {}
        for i, net in enumerate(self.order):
            if net in self.terminals:
                stub_x[net] = x + 0.4 + PITCH * i
            else:
                pin(net, x + 0.4 + PITCH * i, y, stub)

        # Join gates of one net by a poly bar below (first net) or above (second net)
        polys = shapes(self.cell, "poly")
        for side, net in enumerate(dict.fromkeys(self.gates)):
            fingers = [polys[i] for i, g in enumerate(self.gates) if g == net]
            sign, edge = (-1, 0.0) if side == 0 else (1, w)
            near, far = edge + sign * 0.18, edge + sign * 0.56
            for (gx0, _), (gx1, _) in fingers:
                rect("poly", left + gx0, y + near, left + gx1, y + far)
                rect("cont", left + (gx0 + gx1) / 2 - 0.08, y + far + sign * 0.11,
                     left + (gx0 + gx1) / 2 + 0.08, y + far + sign * 0.27)
            rect("poly", left + fingers[0][0][0], y + far, left + fingers[-1][1][0], y + far + sign * 0.38)
            rect("m1", x, y + far + sign * 0.06, x + self.footprint, y + far + sign * 0.64)
            gate_y = y + far + sign * 0.39
            stack(stub_x[net], gate_y, "m1", stub)
            pin(net, stub_x[net], gate_y, stub)

        # Strap each source or drain net on its own Metal2 bar
        stripes = shapes(self.cell, "m1")
        nets = list(dict.fromkeys(self.stripes))
        for i, net in enumerate(nets):
            bar_y = y + 0.19 + (w - 0.38) * i / max(len(nets) - 1, 1)
            rect("m2", x, bar_y - 0.19, x + self.footprint, bar_y + 0.19)
            for box, stripe_net in zip(stripes, self.stripes):
                if stripe_net == net:
                    stripe_x = left + (box[0][0] + box[1][0]) / 2
                    square("m1", stripe_x, bar_y, 0.3)
                    square("v1", stripe_x, bar_y, 0.19)
            stack(stub_x[net], bar_y, "m2", stub)
            pin(net, stub_x[net], bar_y, stub)
        return x + self.footprint


def mos(kind, w, l, d, g, s, ng=1, order=None):
    stripes = [s if i % 2 == 0 else d for i in range(ng + 1)]
    return Mos(kind, w, l, ng, stripes, [g] * ng, order)


def tgate(a, b, on, onb, wn, wp, order=None):
    """Both devices of a switch; order gives the stub positions, with the gate written as on."""
    def stubs(gate):
        return [gate if net == on else net for net in order] if order else None
    return mos("nmosHV", wn, 0.45, a, on, b, order=stubs(on)), mos("pmosHV", wp, 0.4, a, onb, b, order=stubs(onb))


def build():
    os.makedirs(PCELLS, exist_ok=True)

    # Switches of the four channels and the clamp
    print("layout: making the kit's devices")
    # Keep a vss guard stub between x and every stub that moves, and between a top plate and its
    # switch's gate. The stubs run side by side for some 40 um up to the channel: unguarded, x took
    # 7.7 fF from out, which the clamp discharges every slot (a loss of 0.2% of each channel's state
    # a frame, read as 0.6 dB of centre gain), and each top plate took about 5 fF from each gate line
    # of its early switch, which put a fixed charge into the channel every frame (17 mV on channel A).
    # Guard out the same way: out is open loop between a channel's early edge and the clamp, and
    # each late or clamp gate line beside it coupled 5.7 fF to out against 3.0 fF for its
    # complement, which left about 0.9 fC in every channel each slot (7 steps on channel A)
    clamp = tgate("x", "out", "clamp", "clampb", 5, 10, order=["clamp", "vss", "out", "vss", "x"])
    switches = {c: [tgate("x", f"x{c}", f"e{c}", f"e{c}b", 4, 8, order=[f"e{c}", "vss", f"x{c}", "vss", "x"]),
                    tgate(f"x{c}", f"y{c}", "rst", "rstb", 1, 2, order=[f"x{c}", f"y{c}", "rst"]),
                    tgate(f"y{c}", "out", f"l{c}", f"l{c}b", 4, 8, order=[f"l{c}", "vss", f"y{c}", "vss", "out"])]
                for c in CHANNELS}

    # Input pair interdigitated as AABBBBAA groups around shared sources, so each side has one centroid
    group_stripes = ["tail", "f1", "tail", "f2", "tail", "f2", "tail", "f1"]
    group_gates = ["x", "x", "vag", "vag", "vag", "vag", "x", "x"]
    pair = Mos("nmosHV", 560, 0.8, 56, group_stripes * 7 + ["tail"], group_gates * 7)

    # Set each channel's switches below its capacitor's leads, between guard stubs, so that no plate's
    # track or stub runs beside or across another channel's
    def group(c, kind):
        return [c] + [devices[kind] for devices in switches[c]] + [None]

    nmos = group("a", 0) + [clamp[0]] + group("d", 0) + [
        mos("nmosHV", 48, 2, "tail", "vbn", "vss", ng=8), pair] + group("c", 0) + [
        mos("nmosHV", 24, 0.5, "m", "vbcn", "s1", ng=2), mos("nmosHV", 24, 0.5, "gn", "vbcn", "s2", ng=2),
        mos("nmosHV", 48, 4, "s1", "m", "vss", ng=4), mos("nmosHV", 48, 4, "s2", "m", "vss", ng=4),
        mos("nmosHV", 12, 0.5, "gp", "vabn", "gn", ng=2), mos("nmosHV", 4, 2, "vabp", "vbn", "vss"),
        mos("nmosHV", 4, 0.5, "vabn", "vabn", "von"), mos("nmosHV", 6.5, 1, "von", "von", "vss"),
        mos("nmosHV", 39, 1, "out", "gn", "vss", ng=3)] + group("b", 0)
    pmos = group("a", 1) + [clamp[1]] + group("d", 1) + [
        mos("pmosHV", 120, 2, "f1", "vbp", "vdd", ng=12), mos("pmosHV", 120, 2, "f2", "vbp", "vdd", ng=12),
        mos("pmosHV", 60, 0.5, "m", "vbcp", "f1", ng=4), mos("pmosHV", 60, 0.5, "gp", "vbcp", "f2", ng=4)] + group("c", 1) + [
        mos("pmosHV", 24, 0.5, "gp", "vabp", "gn", ng=2), mos("pmosHV", 6, 0.5, "vop", "vop", "vdd"),
        mos("pmosHV", 8, 0.5, "vabp", "vabp", "vop"), mos("pmosHV", 10, 2, "vabn", "vbp", "vdd"),
        mos("pmosHV", 36, 0.5, "out", "gp", "vdd", ng=3)] + group("b", 1)
    resistor = pcell("rppd", w="1.25u", l="7.5u")
    capacitor = pcell("cmim", w="57.7u", l="57.7u")
    compensation = pcell("cmim", w="58.6u", l="58.6u")

    # Place the NMOS row over a substrate tie
    print("layout: placing the devices")
    nmos_y, pmos_y = 3.0, 21.0
    x = 0.0
    starts = {}
    for device in nmos:
        if isinstance(device, str):
            starts[device] = x
        if device is None or isinstance(device, str):
            guard(x + 0.35, 0.5, 0.5, "m5", "vss")
            x += 1.7
            continue
        x = device.place(x, nmos_y, "m5") + 1.0
    nmos_end = x
    rect("tgo", -0.5, nmos_y - 1.5, nmos_end - 0.5, nmos_y + 14.5)

    # Place the zero-nulling resistors across, so their ends stay apart
    for i, (a, b) in enumerate([("out", "zp"), ("out", "zn")]):
        origin = (x + 9.0 + 11.0 * i, nmos_y + 2.0)
        top.add(gdstk.Reference(resistor, origin, rotation=math.pi / 2))
        for net, end in ((a, 0.28), (b, -7.78)):
            stack(origin[0] + end, origin[1] + 0.5, "m1", "m5")
            pin(net, origin[0] + end, origin[1] + 0.5, "m5")
    row_end = x + 22.0

    # Substrate tie along the NMOS row
    tie(-1.0, 0.0, row_end, "psd", "vss", "m5")

    # Place the PMOS row in one NWell with its tie above, each channel's switches above its NMOS
    x = 0.0
    for device in pmos:
        if isinstance(device, str):
            x = max(x, starts[device])
        if device is None or isinstance(device, str):
            guard(x + 0.35, pmos_y + 18.0, pmos_y - 1.2, "m3", "vdd")
            x += 1.7
            continue
        x = device.place(x, pmos_y, "m3") + 1.0
    pmos_end = x
    rect("tgo", -0.5, pmos_y - 1.5, pmos_end - 0.5, pmos_y + 16.5)
    rect("nwell", -1.5, pmos_y - 2.0, pmos_end + 0.5, pmos_y + 19.5)
    tie(-1.0, pmos_y + 17.5, pmos_end - 0.5, None, "vdd", "m3")

    # Capacitors above the channel
    channel_y = pmos_y + 21.0
    plates = [f"{plate}{c}" for c in CHANNELS for plate in "xy"]
    # Put each capacitor plate's track between two tracks of vss, since its coupling to another
    # channel's plate is crosstalk
    # and the summing node x between two more, since a switch gate coupled to it puts a fixed
    # charge into every channel's capacitor on each clock edge
    order = ["vss", "x", "vss"] + [net for net in pins if net not in plates and net != "x"]
    order += [track for net in plates for track in ("vss", net)] + ["vss", "vdd"]
    caps_y = channel_y + PITCH * len(order) + 4.0
    capacitors(capacitor, compensation, 20.0, caps_y)

    # Channel: Metal4 tracks, stubs from each pin through every track of its net
    print(f"layout: wiring {len(set(order))} nets on {len(order)} tracks in the channel")
    for i, net in enumerate(order):
        tracks.setdefault(net, []).append(channel_y + PITCH * i)
    check_stubs()
    for net, net_pins in pins.items():
        xs = [px for px, _, _ in net_pins]
        for y in tracks[net]:
            rect("m4", min(xs) - 0.25, y - WIRE / 2, max(xs) + 0.25, y + WIRE / 2)
        for px, py, layer in net_pins:
            for y in reach(net, py):
                rect(layer, px - WIRE / 2, py, px + WIRE / 2, y + (0.2 if py < y else -0.2))
                square("v3" if layer == "m3" else "v4", px, y, 0.19)
                square(layer, px, y, 0.4)

    # Label the ports on their tracks
    ports = ("x out vag ea eab la lab eb ebb lb lbb ec ecb lc lcb ed edb ld ldb "
             "clamp clampb rst rstb vbn vbp vbcn vbcp vdd vss").split()
    for net in ports:
        px = pins[net][0][0]
        y = tracks[net][0]
        top.add(gdstk.rectangle((px - 0.15, y - 0.15), (px + 0.15, y + 0.15), layer=50, datatype=2))
        top.add(gdstk.Label(net, (px, y), layer=50, texttype=2))

    library.add(top)
    out = f"{BUILD}/integrator.gds"
    library.write_gds(out)
    print(f"layout: wrote {out}")


def tie(x0, y0, x1, implant, net, stub):
    """A 1 um tie strip with one row of contacts, tapped to its net at the left end."""
    rect("activ", x0, y0, x1, y0 + 1.0)
    if implant:
        rect(implant, x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + 1.1)
    rect("m1", x0, y0 + 0.3, x1, y0 + 0.7)
    n = int((x1 - x0 - 0.3) / 0.5)
    for i in range(n):
        square("cont", x0 + 0.25 + 0.5 * i, y0 + 0.5, 0.16)
    stack(x0 + 0.3, y0 + 0.5, "m1", stub)
    pin(net, x0 + 0.3, y0 + 0.5, stub)


def guard(x, tap_y, start_y, stub, net):
    """A stub of a quiet net from its tie strip up through the channel."""
    stack(x, tap_y, "m1", stub)
    pin(net, x, start_y, stub)


def halves(cell, side, x, y):
    """Two MIM halves, one above the other, with bottom plates joined on Metal5 and top plates on TopMetal1."""
    for k in (0, 1):
        top.add(gdstk.Reference(cell, (x, y + k * (side + HALF_GAP))))
    rect("m5", x - 0.6, y + side, x + side + 0.6, y + side + HALF_GAP)
    for k in range(4):
        strap_x = x + round(side * (2 * k + 1) / 8, 1)
        rect("tm1", strap_x - 3.0, y + side - 1.5, strap_x + 3.0, y + side + HALF_GAP + 1.5)


def capacitors(capacitor, compensation, x0, y0):
    """The four CI in a 2x2 square with A/C and B/D on the diagonals, shields between, then the Miller caps."""
    size, gap = 57.7, 8.0
    tall = 2 * size + HALF_GAP
    step, rise = size + gap, tall + gap
    corner = {"d": (0, 0), "c": (1, 0), "a": (0, 1), "b": (1, 1)}
    outer = []
    for c, (i, j) in corner.items():
        cx, cy = x0 + i * step, y0 + j * rise
        halves(capacitor, size, cx, cy)
        if j == 0:
            # Lower row: leads straight down from the bottom edge
            lead(f"x{c}", cx + 10.0 + 20.0 * i, cy, "top")
            lead(f"y{c}", cx + 30.0 - 20.0 * i, cy, "bottom")
        else:
            # Upper row: leads leave by the outer side and pass the lower capacitor outside its shield
            side = -1 if i == 0 else 1
            edge = cx if i == 0 else cx + size
            for k, (net, plate, height) in enumerate([(f"x{c}", "top", 10.0), (f"y{c}", "bottom", 30.0)]):
                lx = free_x(edge + side * (7.0 + 4.0 * k), side)
                outer.append(lx)
                ly = cy + height
                if plate == "top":
                    rect("tm1", edge - side * 2.0, ly - 0.85, lx, ly + 0.85)
                    top_via(lx, ly)
                else:
                    rect("m5", edge - side * 2.0, ly - 0.35, lx, ly + 0.35)
                rect("m5", lx - 0.3, y0 - 3.0, lx + 0.3, ly + 0.35)
                pin(net, lx, y0 - 3.0, "m5")

    # Shields: a cross between the four, and strips outside the lower pair, on Metal5 and TopMetal1
    left, right = x0 - 4.0, x0 + 2 * step - gap + 4.0
    middle_x, middle_y = x0 + size + gap / 2, y0 + tall + gap / 2
    for layer in ("m5", "tm1"):
        rect(layer, middle_x - 1.0, y0 - 1.5, middle_x + 1.0, y0 + 2 * rise)
        rect(layer, left, middle_y - 1.0, right, middle_y + 1.0)
        for strip in (left, right):
            rect(layer, strip - 1.0, y0 - 1.5, strip + 1.0, middle_y + 1.0)

    # Tie them down to the top vss track, bridging on TopMetal1 to a free place for the lead
    for strip, side in ((left, -1), (middle_x, -1), (right, 1)):
        sx = free_x(strip, side)
        rect("tm1", strip, y0 - 1.35, sx, y0 + 0.35)
        top_via(sx, y0 - 0.5)
        rect("m5", sx - 0.3, y0 - 3.0, sx + 0.3, y0 - 0.5)
        pin("vss", sx, y0 - 3.0, "m5")

    # Miller capacitors beside the array, leads down
    # Start them past the right-hand leads of the upper row, which the device stubs below can push
    # sideways beyond the array's edge and which would otherwise run across a Miller plate
    mx = max(x0 + 2 * step + 12.0, max(outer) + 8.0)
    for k, (plate_top, plate_bottom) in enumerate([("gp", "zp"), ("gn", "zn")]):
        cx = mx + k * (58.6 + 8.0)
        halves(compensation, 58.6, cx, y0)
        lead(plate_top, cx + 15.0, y0, "top")
        lead(plate_bottom, cx + 40.0, y0, "bottom")


def free_x(x, side=None):
    """Move a lead from above sideways until no other Metal5 stub or lead runs near it.

    With no side given, take the nearest free place on either side, so that a lead stays over its plate.
    """
    taken = [px for net_pins in pins.values() for px, _, layer in net_pins if layer == "m5"]
    # Keep 1 um, since the via pads on leads are 0.7 um wide
    for step in range(1000):
        for direction in ((side,) if side else (1, -1)):
            candidate = x + direction * step * PITCH / 2
            if not any(abs(candidate - px) < 1.0 for px in taken):
                return candidate
    sys.exit(f"layout: no free place for a lead near x={x:.2f}")


def lead(net, x, plate_y, plate):
    """A Metal5 lead from a capacitor's lower edge down to the channel."""
    x = free_x(x)
    if plate == "top":
        rect("tm1", x - 0.85, plate_y + 1.0, x + 0.85, plate_y - 2.0)
        top_via(x, plate_y - 2.0)
        rect("m5", x - 0.3, plate_y - 3.0, x + 0.3, plate_y - 2.0)
    else:
        rect("m5", x - 0.3, plate_y - 3.0, x + 0.3, plate_y)
    pin(net, x, plate_y - 3.0, "m5")


def reach(net, y):
    """Tracks that a stub from y joins: all of its net's from below, the nearest from above."""
    return tracks[net] if y < min(tracks[net]) else [max(tracks[net])]


def check_stubs():
    """Stop when two stubs on one metal would overlap on their way to the channel."""
    spans = []
    for net, net_pins in pins.items():
        for px, py, layer in net_pins:
            spans.append((layer, px, min([py] + reach(net, py)), max([py] + reach(net, py)), net))
    for i, (layer, px, y0, y1, net) in enumerate(spans):
        for other_layer, ox, oy0, oy1, other in spans[i + 1:]:
            if layer == other_layer and abs(px - ox) < PITCH - 0.05 and y0 < oy1 and oy0 < y1 and net != other:
                sys.exit(f"layout: stubs of {net} and {other} collide on {layer} at x={px:.2f}")


if __name__ == "__main__":
    build()
