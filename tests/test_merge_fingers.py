"""Merging the extracted fingers of a transistor"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

NETLIST = """* core, extracted
.subckt core x out tail vss
X0 f1 x tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=1.2u pre_layout=0
X1 tail x f1 vss sg13_hv_nmos ad=3p pd=8u as=1p pd=4u w=10u l=1.2u pre_layout=0
X2 f1 x tail vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=2u pre_layout=0
X3 out f1 vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
Cw0 x out 1.5e-15
.ends core
""".splitlines()


def test_fingers_of_one_device_merge():
    lines, count = merge_fingers.merge(NETLIST)
    assert count == 3
    merged = [line for line in lines if line.startswith("X0 ")][0]
    params = dict(item.split("=") for item in merged.split()[6:])
    assert merge_fingers.value(params["w"]) == pytest.approx(20e-6)
    assert params["ng"] == "2"
    # Junction areas follow their node, whichever side a finger calls drain
    assert merge_fingers.value(params["ad"]) == pytest.approx(2e-12)
    assert merge_fingers.value(params["as"]) == pytest.approx(5e-12)


def test_other_lengths_and_the_capacitors_stay():
    lines, _ = merge_fingers.merge(NETLIST)
    assert any(line.startswith("X2 ") and "l=2u" in line for line in lines)
    assert "Cw0 x out 1.5e-15" in lines
    assert lines[-1] == ".ends core"


def test_garbled_device_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X9 a b c d sg13_hv_nmos w=1x l=1u"])
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X9 a b c d sg13_hv_nmos l=1u"])
