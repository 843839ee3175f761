"""Plate coupling read from an extracted netlist"""

import json
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import coupling  # noqa: E402
from model import coupling_floor  # noqa: E402

NETLIST = """* extracted
X1 xa ya cap_cmim l=51.6u w=51.6u
Cw1 xa ya 2.2e-14
Cw2 yb xa 0.5f
Cw3 xa yb 1.0e-16
Cw4 xc xb 3e-17
Cw5 vss xa 1.5e-14
"""


def test_pairs_sum_both_orders_and_units():
    print("coupling: yb-xa and xa-yb add, units read")
    pairs = coupling.channel_pairs(coupling.plate_capacitances(NETLIST.splitlines()))
    assert pairs["ab"]["xa-yb"] == pytest.approx(0.6e-15)
    assert pairs["bc"]["xb-xc"] == pytest.approx(0.03e-15)
    assert sum(pairs["ad"].values()) == 0.0


def test_own_plates_and_supplies_are_left_out():
    found = coupling.plate_capacitances(NETLIST.splitlines())
    assert ("vss", "xa") not in found
    assert found[("xa", "ya")] == pytest.approx(22e-15)


def test_garbled_capacitor_fails():
    print("coupling: a capacitor line with a garbled value must fail")
    with pytest.raises(ValueError):
        coupling.plate_capacitances(["Cw9 xa xb 1.2e-1x6"])
    with pytest.raises(ValueError):
        coupling.plate_capacitances(["Cw9 xa xb 1.2x"])


# Magic's netlist of the flattened core and the figures for the model
CASE = Path(__file__).resolve().parent / "cases" / "coupling_core.spice"


def test_plates_are_found_through_the_switches():
    print("coupling: each channel's plates from its early and late switch, pairs summed")
    nets, pairs, own = coupling.channel_coupling(coupling.read_netlist(CASE))
    assert nets == {"a": ("top_01", "bottom_01"), "b": ("top_11", "bottom_11"),
                    "c": ("top_10", "bottom_10"), "d": ("top_00", "bottom_00")}
    assert sum(pairs["ad"].values()) == pytest.approx(9.74e-18)
    assert pairs["bc"]["xb-xc"] == pytest.approx(7.97e-18)
    assert sum(pairs["ab"].values()) == 0.0
    assert own["a"] == pytest.approx(26.7242e-15)


def test_an_empty_garbled_or_unswitched_netlist_stops(tmp_path):
    print("coupling: a missing, empty or garbled netlist, or one without the switches, must fail")
    lines = CASE.read_text().splitlines()
    with pytest.raises(ValueError, match="missing"):
        coupling.read_netlist(tmp_path / "none.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(ValueError, match="no capacitor"):
        coupling.read_netlist(empty)
    with pytest.raises(ValueError):
        coupling.channel_coupling(lines + ["C10 top_00 top_11 0.3fF2"])
    with pytest.raises(ValueError):
        coupling.channel_coupling(lines + ["C10 top_00"])
    with pytest.raises(ValueError, match="gate lb"):
        coupling.channel_coupling([line for line in lines if not line.startswith("X5 ")])
    with pytest.raises(ValueError, match="halo"):
        coupling.channel_coupling([line for line in lines if not line.startswith(("C4 ", "C5 ", "C6 ", "C7 "))])


def record(field_ab=0.7e-15, magic_ab=0.0):
    pairs = {"ab": {"gap": "column", "magic": magic_ab, "field_solve": field_ab, "unshielded": 2.1e-15},
             "ad": {"gap": "row", "magic": 9e-18, "field_solve": 0.5e-15, "unshielded": 1.5e-15},
             "ac": {"gap": "diagonal", "magic": 3e-15}}
    return {"halo_um": 60, "pairs": pairs}


def test_figures_take_the_larger_of_magic_and_the_field_solve(tmp_path):
    print("coupling: the model's figure is the largest side-by-side pair, the diagonal left out")
    path = tmp_path / "coupling.json"
    path.write_text(json.dumps(record()))
    used, label, bound = coupling.figures(path)
    assert used == pytest.approx(0.7e-15)
    assert label.startswith("field solve") and "A-B" in label
    assert bound == pytest.approx(2.1e-15)
    used, label, _ = coupling.figures_from(record(magic_ab=0.9e-15))
    assert used == pytest.approx(0.9e-15) and label.startswith("Magic")


def test_figures_stop_without_a_record_or_a_pair(tmp_path):
    with pytest.raises(ValueError, match="make layout"):
        coupling.figures(tmp_path / "none.json")
    path = tmp_path / "coupling.json"
    path.write_text(json.dumps({"halo_um": 60, "pairs": {"ac": record()["pairs"]["ac"]}}))
    with pytest.raises(ValueError, match="no side-by-side pair"):
        coupling.figures(path)
    path.write_text('{"halo_um": 60, "pairs": {"ab": {"gap": "column"')
    with pytest.raises(ValueError):
        coupling.figures(path)


# Field solve
def elliptic(k):
    a, b = 1.0, math.sqrt(1 - k * k)
    for _ in range(40):
        a, b = (a + b) / 2, math.sqrt(a * b)
    return math.pi / (2 * a)


def test_field_solve_matches_coplanar_strips(monkeypatch):
    print("coupling: two strips far from ground against the conformal map, within 5%")
    monkeypatch.setattr(coupling_floor, "MARGIN_UM", 100.0)
    width, gap, height = 10.0, 4.0, 150.0
    strips = {"left": [((-gap / 2 - width, -gap / 2), (height, height + 0.1))],
              "right": [((gap / 2, gap / 2 + width), (height, height + 0.1))]}
    matrix = coupling_floor.capacitance(strips, [(0.0, 1.0, 1.0)], ["left"], ["left", "right"])[0]
    # Take the capacitance between the strips driven against each other, which the far ground leaves alone
    solved = (matrix[1] - matrix[0]) / 2
    k = gap / (gap + 2 * width)
    exact = coupling_floor.EPSILON_0 * elliptic(math.sqrt(1 - k * k)) / elliptic(k) * 1e-6
    assert solved == pytest.approx(exact, rel=0.05)


def test_stack_heights_from_an_itf_and_refusals(tmp_path):
    itf = tmp_path / "stack.itf"
    itf.write_text("DIELECTRIC air {THICKNESS=5.0 ER=1.0}\n"
                   "DIELECTRIC oxTopMetal1 {THICKNESS=4.8 ER=4.1}\n"
                   "CONDUCTOR TopMetal1 {THICKNESS=2.0 WMIN=1.5}\n"
                   "DIELECTRIC ox5 {THICKNESS=1.34 ER=4.1}\n"
                   "CONDUCTOR Metal5 {THICKNESS=0.49 WMIN=0.2}\n"
                   "DIELECTRIC ox4 {THICKNESS=1.0 ER=4.1}\n")
    layers, conductors = coupling_floor.stack(itf)
    assert conductors["Metal5"] == pytest.approx((1.0, 1.49))
    assert conductors["TopMetal1"] == pytest.approx((2.34, 4.34))
    assert layers[-1] == pytest.approx((7.14, 12.14, 1.0))
    itf.write_text("DIELECTRIC ox5 {THICKNESS=1.34 ER=4.1 }\n")
    with pytest.raises(coupling_floor.FloorError):
        coupling_floor.stack(itf)
    xsect = tmp_path / "stack.xs"
    xsect.write_text("t_mim = 0.15\n")
    with pytest.raises(coupling_floor.FloorError, match="t_mimdiel"):
        coupling_floor.mim_heights(xsect)
