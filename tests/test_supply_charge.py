"""Supply bench: header, held groups, X1 reading and the sensitivity"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import supply_charge as sc
import wholechip as wc

CELL = (ROOT / "cells" / "blume_int1.sp").read_text()


def instance_line(text, name):
    return next(line for line in sc.blocks.logical_lines(text) if line.split()[:1] == [name])


def test_header_supply_is_replaced_once():
    text = "* fast\n.temp 85\n.param vdd=3.6\n.param vddd=1.32\n"
    out = sc.header_at(text, 3.0)
    assert ".param vdd=3\n" in out and ".param vddd=1.32" in out and "3.6" not in out


def test_header_without_or_with_two_supplies_fails():
    with pytest.raises(sc.SupplyError):
        sc.header_at("* fast\n.param vddd=1.32\n", 3.0)
    with pytest.raises(sc.SupplyError):
        sc.header_at(".param vdd=3.6\n.param vdd=3.3\n", 3.0)


def test_sensitivity_known_answer_and_order():
    # Channel A at the fast corner: +5.47 steps at 3.0 V, -7.79 at 3.6 V
    assert sc.sensitivity(5.47, -7.79) == pytest.approx(-22.1, abs=1e-9)
    assert sc.sensitivity(-7.79, 5.47) == pytest.approx(22.1, abs=1e-9)


def test_shares_are_what_holding_a_group_takes_away():
    split = sc.shares(-22.0, {"channel": -4.0, "clamp": -20.0})
    assert split == {"channel": pytest.approx(-18.0), "clamp": pytest.approx(-2.0)}


def test_clamp_group_moves_only_the_clamp_taps():
    held = sc.held_cell(CELL, ["clamp"])
    line = instance_line(held, "xint1").split()
    assert "held_k1e" in line and "held_k1eb" in line and "k1e" not in line
    assert "p1e_a" in line and "rse" in line
    assert "vheld_source vheld vss 3.3" in held
    maker = instance_line(held, "xheld_dr_clamp1_n").split()
    # The clamp's driver takes the shifter's complement, as in the control block
    assert maker[1] == "held_hb_clamp1_n" and maker[-3:] == ["vheld", "vss", "driver"]
    assert instance_line(held, "xhold") == instance_line(CELL, "xhold")


def test_sense_group_holds_the_comparator_supply_and_its_reset():
    held = sc.held_cell(CELL, ["sense"])
    line = instance_line(held, "xsense").split()
    assert line[-3:] == ["vheld", "vss", "sense"]
    assert "held_hb_prst_n" in line and "held_h_latch" in line and "held_p1l_a" in line
    assert "xheld_lu_prst_n prst_n held_h_prst_n held_hb_prst_n vddd vheld vss level_up" in held


def test_every_group_makes_each_control_once():
    held = sc.held_cell(CELL, list(sc.GROUPS))
    names = [line.split()[0] for line in sc.blocks.logical_lines(held) if line.startswith("xheld_")]
    assert len(names) == len(set(names))
    assert held.count(".ends") == 1


def test_missing_instance_or_port_fails():
    with pytest.raises(sc.SupplyError, match="no instance"):
        sc.held_cell(CELL.replace("xhold ", "xflip "), ["flip"])
    with pytest.raises(sc.SupplyError, match="exactly once"):
        sc.held_cell(CELL.replace(" k1e k1eb ", " k1e_x k1eb "), ["clamp"])
    with pytest.raises(sc.SupplyError, match="no held copy"):
        sc.held_net("vbn")


def write_x1(path, offset_v, vdd=3.6, rows=2000):
    time = np.linspace(0, 14.65e-6, rows)
    # Channel A's P1 from 8.0 to 8.9 us, with X1 at VAG plus the offset inside it
    p1 = np.where((time > 8.0e-6) & (time < 8.9e-6), vdd, 0.0)
    vag = np.full_like(time, 1.5)
    x1 = vag + np.where(p1 > 0, offset_v, 0.02)
    np.savetxt(path, np.column_stack([time, x1, time, vag, time, p1]))


def test_x1_offset_known_answer(tmp_path):
    path = tmp_path / "x1_cal.txt"
    write_x1(path, 1.25e-3)
    assert sc.x1_offset(path, 3.6) == pytest.approx(1.25e-3, rel=1e-6)
    write_x1(path, -0.5e-3, vdd=3.0)
    assert sc.x1_offset(path, 3.0) == pytest.approx(-0.5e-3, rel=1e-6)


def test_truncated_or_garbled_x1_record_fails(tmp_path):
    path = tmp_path / "x1_cal.txt"
    write_x1(path, 1e-3)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5]) + "\n")
    with pytest.raises(wc.BenchError):
        sc.x1_offset(path, 3.6)
    path.write_text("\n".join(lines[:100] + ["1.0e-6 nan? 3"] + lines[100:]) + "\n")
    with pytest.raises(wc.BenchError):
        sc.x1_offset(path, 3.6)
    with pytest.raises(wc.BenchError):
        sc.x1_offset(tmp_path / "none.txt", 3.6)
