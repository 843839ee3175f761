"""Plate coupling read from an extracted netlist"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import coupling  # noqa: E402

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
