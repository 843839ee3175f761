"""Channel A's flip hold against the level that it holds"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import wholechip as wc
from model.blocks import core_start

CLOCK_S = 62.5e-9
SLOT_CYCLES = 32
START_S = 1.0e-6
SLOTS = 5
EDGE_S = 2e-9
# VO that C3 samples in each slot's P2; slot k's P1 flips slot k-1's sample. Slots 0 and 1 make
# the capacitor's state the one that its own switches leave.
LEVELS = [0.0, 0.0, 0.5, -0.5, 0.0]
READ_CYCLE = 24

DECK = """* Blume flip hold of channel A against the held level
.include {header}
.include {netlist}
.include {flip_hold}
{options}

* Supplies and VAG through 50 ohm with 100 nF
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
vag_src vag_s 0 1.5
rag vag_s vag 50
cag vag 0 100n
xbias vbn vbp vbcn vbcp vdd 0 bias

* Controls at logic level as the logic drives them in channel A's slots, through the chip's
* shifters and drivers
v_reset reset_in 0 {reset}
v_clamp clamp_in 0 {clamp}
v_p1 p1_in 0 {p1}
v_p2 p2_in 0 {p2}
v_slot slot_in 0 {slot}
xlu_reset reset_in reset_h reset_hb vddd vdd 0 level_up
xlu_clamp clamp_in clamp_h clamp_hb vddd vdd 0 level_up
xlu_p1 p1_in p1_h p1_hb vddd vdd 0 level_up
xlu_p2 p2_in p2_h p2_hb vddd vdd 0 level_up
xlu_slot slot_in slot_h slot_hb vddd vdd 0 level_up
xdr_reset reset_h rse rseb vdd 0 driver_single
xdr_clamp clamp_h k1e k1eb k1l k1lb vdd 0 driver
xdr_p1 p1_h p1e p1eb p1l p1lb vdd 0 driver
xdr_p2 p2_h p2e p2eb p2l p2lb vdd 0 driver
xdr_slot slot_h se seb sl slb vdd 0 driver

* First integrator with channel A; B to D open
xint1 x1 v1 vag p1e p1eb p1l p1lb 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ k1e k1eb rse rseb vbn vbp vbcn vbcp vdd 0 integrator
cwv1 v1 0 5f

* Flip holds in normal operation, channel A switched, its source VO from a 100 ohm stand-in
* for the second amplifier's output
xhold vo vag x1 vos p1l p1lb 0 vdd 0 vdd 0 vdd p2l p2lb 0 vdd 0 vdd 0 vdd
+ se seb 0 vdd 0 vdd 0 vdd sl slb 0 vdd 0 vdd 0 vdd 0 vdd vdd 0 flip_hold
vvo vo_s 0 {vo}
rvo vo_s vo 100

* Start every plate that floats at the operating point at VAG, where it floats in operation,
* and the amplifier at the OTA deck's operating point with its loop at VAG
.ic {floating}
{start}
.save v(xint1.xa) v(xint1.ya)
.control
tran 2n {stop:.3f}u 0 5n
wrdata {waves} v(xint1.xa) v(xint1.ya)
rusage all
.endc
.end
"""


class FlipError(wc.BenchError):
    pass


def pwl(intervals, high):
    """A logic-level PWL that is high over each (start, end) interval, with 2 ns edges."""
    points = []
    for start, end in intervals:
        if start <= 0:
            points += [(0.0, high)]
        else:
            points += [(start, 0.0), (start + EDGE_S, high)]
        points += [(end, high), (end + EDGE_S, 0.0)]
    if points[0][0] > 0:
        points.insert(0, (0.0, 0.0))
    return "pwl(" + " ".join(f"{t * 1e9:.3f}n {v:g}" for t, v in points) + ")"


def slot_intervals(first, last):
    """Cycle intervals [first, last) of every slot, in seconds."""
    return [(START_S + (k * SLOT_CYCLES + first) * CLOCK_S, START_S + (k * SLOT_CYCLES + last) * CLOCK_S)
            for k in range(SLOTS)]


def controls(vddd):
    """The logic's registered outputs in channel A's slots, each a clock after its condition.

    Reset holds until eight clocks ahead of the first slot, and the clamp until its P1.
    """
    return {
        "reset": pwl([(0.0, START_S - 8 * CLOCK_S)], vddd),
        "clamp": pwl([(0.0, START_S + CLOCK_S)] + slot_intervals(17, 32), vddd),
        "p1": pwl(slot_intervals(1, 16), vddd),
        "p2": pwl(slot_intervals(17, 32), vddd),
        "slot": pwl(slot_intervals(1, 31), vddd),
    }


def levels():
    """VO for each slot, stepped at the slot's third clock, well ahead of its P2."""
    points = [(0.0, 1.5 + LEVELS[0])]
    for k in range(1, SLOTS):
        at = START_S + (k * SLOT_CYCLES + 2) * CLOCK_S
        points += [(at, 1.5 + LEVELS[k - 1]), (at + 10e-9, 1.5 + LEVELS[k])]
    return "pwl(" + " ".join(f"{t * 1e9:.3f}n {v:g}" for t, v in points) + ")"


def simulate(env, folder, start):
    """INT1's charge from one flip against the held level: its square term and C3's share."""
    folder = Path(folder)
    stop = START_S + SLOTS * SLOT_CYCLES * CLOCK_S
    path = folder / "flip.sp"
    floating = [f"xint1.{plate}{c}" for c in wc.CHANNELS for plate in "xy"]
    floating += [f"xhold.c3{plate}{c}" for c in wc.CHANNELS for plate in "tmb"]
    path.write_text(DECK.format(options=wc.BLOCK_OPTIONS, start=core_start(start, "xint1", env["SIGNOFF_NETLIST"], ["x1", "v1"]), floating=" ".join(f"v({node})=1.5" for node in floating), header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                                flip_hold=ROOT / "cells" / "flip_hold.sp", vo=levels(),
                                stop=stop * 1e6 - 0.2, waves="flip.txt", **controls(float(env["SIGNOFF_VDDD"]))))
    wc.run_blocks([path])
    time, waves = wc.read_wrdata(folder / "flip.txt", ["xa", "ya"])
    if time[-1] < stop - 0.3e-6:
        raise FlipError(f"{path} ends at {time[-1] * 1e6:.2f} us (truncated record)")

    # Read CI's charge in each slot's P2, when both its switches are open
    reads = [START_S + (k * SLOT_CYCLES + READ_CYCLE) * CLOCK_S for k in range(SLOTS)]
    held = np.interp(reads, time, waves["ya"] - waves["xa"])
    change = np.diff(held)
    zero, rise, fall = change[1], change[2], change[3]
    level = LEVELS[2]
    if LEVELS[1] != 0 or LEVELS[3] != -level:
        raise FlipError("the held levels must be 0, +L and -L")
    return {
        "charge_square": (rise + fall - 2 * zero) / (2 * level ** 2),
        "k3": (fall - rise) / (2 * level),
        "charge_zero": zero,
    }
