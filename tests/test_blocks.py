"""Parsing and fitting in the model's block simulations (no ngspice)"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

import wholechip

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks  # noqa: E402
from model.blocks import BlockError  # noqa: E402

CELL = """* a cell
.subckt demo a b on onb vdd vss wn=1u
xc1 top bot cap_cmim w=14.39u l=14.39u $ a comment
xc2 top mid cap_cmim
+ w=8.78u
+ l=8.78u
xsw top a on onb vdd vss tgate wn={wn} wp=2u
xr a b vss rppd w=1u l=7.5u
cw mid vss 2f
.ends demo
"""


def write(tmp_path, text, name="demo.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_block_error_is_a_runtime_error():
    assert issubclass(BlockError, RuntimeError)


@pytest.mark.parametrize("text, value", [("51.6u", 51.6e-6), ("5.1f", 5.1e-15), ("4p", 4e-12), ("1e9", 1e9),
                                         ("2Meg", 2e6), ("1.5", 1.5), ("-3m", -3e-3), ("10k", 1e4)])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u5", "{cu}", "1.2.3f", "nan"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(BlockError):
        blocks.spice_number(text)


def test_cap_size_reads_plates_and_sizes(tmp_path):
    path = write(tmp_path, CELL)
    assert blocks.cap_size(path, "demo", "xc1") == ("top", "bot", "14.39u", "14.39u")
    # Continuation lines are joined
    assert blocks.cap_size(path, "demo", "xc2") == ("top", "mid", "8.78u", "8.78u")


def test_cap_size_fails_on_a_missing_instance(tmp_path):
    with pytest.raises(BlockError, match="no instance xc9"):
        blocks.cap_size(write(tmp_path, CELL), "demo", "xc9")


def test_cap_size_fails_on_something_not_a_cap(tmp_path):
    with pytest.raises(BlockError, match="not a cap_cmim"):
        blocks.cap_size(write(tmp_path, CELL), "demo", "xr")


def test_cap_size_fails_without_w_and_l(tmp_path):
    path = write(tmp_path, CELL.replace("xc1 top bot cap_cmim w=14.39u l=14.39u", "xc1 top bot cap_cmim"))
    with pytest.raises(BlockError, match="no plates or no w and l"):
        blocks.cap_size(path, "demo", "xc1")


def test_cap_size_fails_on_a_missing_file_or_subcircuit(tmp_path):
    with pytest.raises(BlockError, match="missing cell file"):
        blocks.cap_size(tmp_path / "gone.sp", "demo", "xc1")
    with pytest.raises(BlockError, match="no subcircuit other"):
        blocks.cap_size(write(tmp_path, CELL), "other", "xc1")


def test_subcircuit_without_ends_fails(tmp_path):
    with pytest.raises(BlockError, match="has no .ends"):
        blocks.cap_size(write(tmp_path, CELL.replace(".ends demo\n", "")), "demo", "xc1")


def test_project_cells_give_the_architecture_sizes():
    """CI of 10 pF, and each channel's DAC unit k3 CI over the 25 mV reference span, for a 1 mV step."""
    cells = blocks.CELLS
    top, bottom, w, l = blocks.cap_size(cells / "integrator.sp", "integrator", "xcia")
    area, perimeter = blocks.spice_number(w) * blocks.spice_number(l) * 1e12, \
        2 * (blocks.spice_number(w) + blocks.spice_number(l)) * 1e6
    assert 1.5e-15 * area + 0.04e-15 * perimeter == pytest.approx(10e-12, rel=0.005)
    top, bottom, w, l = blocks.cap_size(cells / "flip_hold.sp", "flip_hold", "xc3d")
    assert (top, bottom) == ("c3td", "c3bd")
    k3 = {"a": 0.0318, "b": 0.0591, "c": 0.1540, "d": 0.2694}
    units = blocks.dac_units()
    assert units == pytest.approx({c: k * 10e-12 * 1e-3 / 25e-3 for c, k in k3.items()}, rel=0.01)


def test_dac_units_fail_without_a_channel(tmp_path):
    text = (blocks.CELLS / "blume.sp").read_text().replace("xdac_c ", "xdacc ")
    with pytest.raises(BlockError, match="no instance xdac_c"):
        blocks.dac_units(write(tmp_path, text, "blume.sp"))


def test_board_levels():
    assert blocks.board_level("vtrp_src") - blocks.board_level("vtrn_src") == pytest.approx(0.025)
    assert blocks.board_level("vag_src") == pytest.approx(1.5)


def test_probe_brings_inner_nodes_out(tmp_path):
    ports, text = blocks.probe(CELL, "demo", "demo_probe", ["top", "mid"])
    assert ports == ["a", "b", "on", "onb", "vdd", "vss"]
    first = text.splitlines()[0]
    assert first == ".subckt demo_probe a b on onb vdd vss top mid wn=1u"
    assert text.splitlines()[-1] == ".ends demo_probe"
    assert "xc2 top mid cap_cmim w=8.78u l=8.78u" in text


def test_probe_fails_on_an_unknown_node_or_a_port():
    with pytest.raises(BlockError, match="no node nowhere"):
        blocks.probe(CELL, "demo", "demo_probe", ["nowhere"])
    with pytest.raises(BlockError, match="already a port"):
        blocks.probe(CELL, "demo", "demo_probe", ["a"])


def test_switches_open_pairs_each_control_with_its_complement():
    ports = ["vo", "x1", "p1a", "p1ab", "sb", "sbb", "cal", "calb", "vdd", "vss"]
    mapping = blocks.switches_open(ports, {"vo": "vag", "x1": "vag"})
    assert mapping["p1a"] == "0" and mapping["p1ab"] == "vdd"
    assert mapping["sb"] == "0" and mapping["sbb"] == "vdd"
    assert mapping["cal"] == "0" and mapping["calb"] == "vdd"
    assert mapping["vss"] == "0" and mapping["vo"] == "vag"


def test_switches_open_fails_on_an_unpaired_port():
    with pytest.raises(BlockError, match="without a level: lonely"):
        blocks.switches_open(["vo", "lonely", "vdd", "vss"], {"vo": "vag"})


def test_connect_orders_nodes_by_port_and_checks_them():
    line = blocks.connect("x1", ["a", "b", "vss"], {"b": "n2", "a": "n1", "vss": "0"}, "cell", "k=1")
    assert line == "x1 n1 n2 0 cell k=1"
    with pytest.raises(BlockError, match="no connection for ports b"):
        blocks.connect("x1", ["a", "b"], {"a": "n1"}, "cell")
    with pytest.raises(BlockError, match="has no ports c"):
        blocks.connect("x1", ["a"], {"a": "n1", "c": "n3"}, "cell")


# ngspice output

OUTPUT = """Circuit: * caps
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ci1_a = 4.002095999999e-12
c3_a = 1.219312483388e-13
ugb2                =  4.157277e+06
ugb2 = 4.157277000000e+06
"""


def test_read_values_takes_the_printed_values():
    values = blocks.read_values(OUTPUT, ["ci1_a", "c3_a", "ugb2"])
    assert values == {"ci1_a": 4.002095999999e-12, "c3_a": 1.219312483388e-13, "ugb2": 4.157277e6}


def test_read_values_fails_on_a_truncated_output():
    truncated = OUTPUT[:OUTPUT.index("c3_a")]
    with pytest.raises(BlockError, match="no value of c3_a"):
        blocks.read_values(truncated, ["ci1_a", "c3_a"])


@pytest.mark.parametrize("value", ["4.00209x-12", "nan", "inf", "-"])
def test_read_values_fails_on_a_garbled_or_infinite_value(value):
    with pytest.raises(BlockError):
        blocks.read_values(f"ci1_a = {value}\n", ["ci1_a"])


def test_read_values_does_not_take_a_longer_name():
    with pytest.raises(BlockError, match="no value of c3"):
        blocks.read_values("c3_a = 1e-13\n", ["c3"])


def test_read_wrdata(tmp_path):
    rows = "\n".join(f" {x:.6e} {x:.6e} {x:.6e} {2 * x:.6e} " for x in np.linspace(-1, 1, 11))
    x, waves = wholechip.read_wrdata(write(tmp_path, rows, "t.txt"), ["first", "second"], rows=3)
    assert np.allclose(waves["second"], 2 * x)


@pytest.mark.parametrize("text", ["1 2 3 4\n1 2\n", "1 2 3 4\n", "1 2 3 x\n2 3 4 5\n3 4 5 6\n",
                                  "1 2 3 nan\n2 3 4 5\n3 4 5 6\n"])
def test_read_wrdata_fails_on_garbled_or_short_files(tmp_path, text):
    with pytest.raises(wholechip.BenchError):
        wholechip.read_wrdata(write(tmp_path, text, "t.txt"), ["first", "second"], rows=3)


def test_read_wrdata_fails_on_a_missing_file(tmp_path):
    with pytest.raises(wholechip.BenchError, match="no data file"):
        wholechip.read_wrdata(tmp_path / "none.txt", ["first"])


@pytest.mark.parametrize("text", ["Error: no such vector onoise_spectrum", "tran simulation(s) aborted",
                                  "doAnalyses: Timestep too small", "Fatal error: instance vgnd is a shorted VSRC",
                                  "Error: unknown subckt: xdac", "Note: Transient op started"])
def test_check_log_fails_on_ngspice_errors(text):
    with pytest.raises(BlockError):
        blocks.check_log("ok\n" + text + "\nmore\n", 0, "deck")


def test_check_log_fails_on_an_exit_code_and_passes_a_clean_log():
    with pytest.raises(BlockError, match="exit 1"):
        blocks.check_log("fine", 1, "deck")
    blocks.check_log("Note: Starting dynamic gmin stepping\nc1 = 3e-13\n", 0, "deck")


# Fits

def amplifier_error(u):
    """An input error like the OTA's: offset, 1/A0, a little bow."""
    return -48e-6 + 1.27e-6 * u - 6.5e-8 * u ** 2 + 4e-8 * u ** 3 - 3.3e-8 * u ** 4 + 5.2e-8 * u ** 5


def test_polynomial_fit_returns_known_coefficients():
    u = np.arange(-1.05, 1.1 + 1e-9, 0.01)
    coeffs = blocks.fit_error_poly(u, amplifier_error(u))
    assert len(coeffs) == 6
    assert coeffs == pytest.approx([-48e-6, 1.27e-6, -6.5e-8, 4e-8, -3.3e-8, 5.2e-8], rel=1e-6, abs=1e-15)
    assert all(isinstance(c, float) for c in coeffs)


def test_polynomial_fit_is_least_squares_under_noise():
    rng = np.random.default_rng(1)
    u = np.linspace(-1.1, 1.1, 221)
    coeffs = blocks.fit_error_poly(u, amplifier_error(u) + rng.normal(0, 1e-9, u.size))
    assert coeffs[0] == pytest.approx(-48e-6, abs=1e-9)
    assert coeffs[1] == pytest.approx(1.27e-6, rel=0.01)


def test_polynomial_fit_fails_on_short_or_bad_sweeps():
    u = np.linspace(-1, 1, 10)
    with pytest.raises(BlockError, match="at least 18"):
        blocks.fit_error_poly(u, amplifier_error(u))
    u = np.linspace(-1, 1, 50)
    e = amplifier_error(u)
    e[7] = np.nan
    with pytest.raises(BlockError, match="not finite"):
        blocks.fit_error_poly(u, e)
    with pytest.raises(BlockError, match="monotonic"):
        blocks.fit_error_poly(u[::-1], amplifier_error(u[::-1]))


def test_local_gain_is_the_inverse_slope_at_vag():
    u = np.linspace(-1.05, 1.1, 216)
    assert blocks.local_gain(u, amplifier_error(u)) == pytest.approx(1 / 1.27e-6, rel=0.01)


def test_local_gain_fails_when_the_error_does_not_rise():
    u = np.linspace(-1, 1, 201)
    with pytest.raises(BlockError, match="no amplifier"):
        blocks.local_gain(u, -48e-6 - 1e-6 * u)
    with pytest.raises(BlockError, match="within"):
        blocks.local_gain(np.linspace(0.5, 1, 50), np.linspace(0, 1e-6, 50))


@pytest.mark.parametrize("vdd, low, high", [(3.0, -1.05, 1.05), (3.3, -1.05, 1.1), (3.6, -1.05, 1.1)])
def test_swing_stops_short_of_either_rail(vdd, low, high):
    assert blocks.swing(vdd) == pytest.approx((low, high))


def test_power_law_integral():
    f = np.logspace(4, 9, 101)
    # A flat density integrates to density x bandwidth, a 1/f one to density x f x ln
    assert blocks.integrate_power(f, np.full_like(f, 1e-16)) == pytest.approx(1e-16 * (1e9 - 1e4), rel=1e-9)
    assert blocks.integrate_power(f, 1e-12 / f) == pytest.approx(1e-12 * math.log(1e5), rel=1e-9)
    roll = 1e-16 / (1 + (f / 1e7) ** 2)
    exact = 1e-16 * 1e7 * (math.atan(1e9 / 1e7) - math.atan(1e4 / 1e7))
    assert blocks.integrate_power(f, roll) == pytest.approx(exact, rel=0.01)


def test_density_interpolates_and_checks_its_range():
    f = np.logspace(4, 9, 101)
    d = 1e-8 * (f / 1e4) ** -0.5
    assert blocks.density_at(f, d, 1e6) == pytest.approx(1e-9, rel=1e-9)
    with pytest.raises(BlockError):
        blocks.density_at(f, d, 1e3)


@pytest.mark.parametrize("bad", [-1e-9, 0.0, np.nan, np.inf])
def test_spectrum_must_be_positive_and_finite(bad):
    f = np.logspace(4, 9, 101)
    d = np.full_like(f, 1e-8)
    blocks.check_spectrum(f, d, "out")
    d[50] = bad
    with pytest.raises(BlockError, match="not positive and finite"):
        blocks.check_spectrum(f, d, "out")


# Trim DAC frames

def test_bus_follows_the_logic():
    frames, _ = blocks.dac_schedule()
    by_label = {f["label"]: f for f in frames}
    # dac[4:0] = {half, b8, b4, b2, b1}: bit 1 is line 0, the half unit line 4
    assert blocks.bus_levels(by_label["p1"]) == ([0] * 5, [1, 0, 0, 0, 0])
    assert blocks.bus_levels(by_label["n1"]) == ([1, 0, 0, 0, 0], [0] * 5)
    assert blocks.bus_levels(by_label["phalf"]) == ([0] * 5, [0, 0, 0, 0, 1])
    assert blocks.bus_levels(by_label["n8"]) == ([0, 0, 0, 1, 0], [0] * 5)
    assert blocks.bus_levels(by_label["zero1"]) == ([0] * 5, [0] * 5)
    # A positive code and then the same negative one, so the line steps once a frame
    labels = [f["label"] for f in frames]
    assert labels == ["zero1", "phalf", "nhalf", "p1", "n1", "p2", "n2", "p4", "n4", "p8", "n8", "zero2"]


def test_frames_keep_their_order_of_edges():
    frames, end_read = blocks.dac_schedule()
    for f in frames:
        # Reset while the bus rests, read, then each channel's off switch opens in turn
        assert f["bus_rest"] < f["off_on"] < f["read"] < min(f["off_off"].values())
        opens = [f["off_off"][c] for c in "abcd"]
        assert opens == sorted(opens) and min(b - a for a, b in zip(opens, opens[1:])) >= blocks.STAGGER_NS
        # The tops join X1 a clock after the last reset opened, then the bus steps, then each opens
        assert max(opens) + blocks.CLOCK_NS <= f["on_on"] < f["bus_step"] < min(f["on_off"].values())
        closes = [f["on_off"][c] for c in "abcd"]
        assert closes == sorted(closes) and min(b - a for a, b in zip(closes, closes[1:])) >= blocks.STAGGER_NS
    for before, after in zip(frames, frames[1:]):
        assert max(before["on_off"].values()) < after["bus_rest"]
    assert end_read > max(frames[-1]["on_off"].values()) + blocks.CLOCK_NS


def test_pwl_edges():
    text = blocks.pwl([(0, "0"), (100, "vdd"), (200, "vdd"), (300, "0")], edge_ns=2, segments=2)
    assert text == ("pwl(0 {0} 100.0000n {0} 101.0000n {(0)+((vdd)-(0))*0.500000} 102.0000n {vdd} "
                    "300.0000n {vdd} 301.0000n {(vdd)+((0)-(vdd))*0.500000} 302.0000n {0})")


def synthetic_reads(frames, true, frame_change=-40e-6):
    values = {}
    for c, step in true.items():
        level = 1e-3
        for f in frames:
            values[f"v{c}_{f['label']}"] = level
            weight = 0.0 if f["weight"] is None else (0.5 if f["weight"] == "half" else float(f["weight"]))
            level += frame_change + f["sign"] * weight * step
        values[f"v{c}_end"] = level
    return values


def test_dac_steps_are_read_against_the_empty_frames():
    frames, _ = blocks.dac_schedule()
    true = {"a": 32e-6, "d": -269e-6}
    steps, baselines = blocks.dac_steps(synthetic_reads(frames, true), frames, channels="ad")
    for c, step in true.items():
        assert steps[c]["pos"] == pytest.approx([step * w for w in (0.5, 1, 2, 4, 8)], rel=1e-9)
        assert steps[c]["neg"] == pytest.approx([-step * w for w in (0.5, 1, 2, 4, 8)], rel=1e-9)
        assert baselines[c] == pytest.approx((-40e-6, -40e-6))


def test_dac_steps_keep_the_measured_sign():
    # A DAC whose steps run the wrong way is reported so, not turned round
    frames, _ = blocks.dac_schedule()
    steps, _ = blocks.dac_steps(synthetic_reads(frames, {"b": -59e-6}), frames, channels="b")
    assert steps["b"]["pos"][1] == pytest.approx(-59e-6)
    assert steps["b"]["neg"][1] == pytest.approx(59e-6)


def test_dac_steps_fail_on_a_missing_read():
    frames, _ = blocks.dac_schedule()
    values = synthetic_reads(frames, {"a": 32e-6})
    del values["va_end"]
    with pytest.raises(BlockError, match="no reading va_end"):
        blocks.dac_steps(values, frames, channels="a")


# The whole run, up to the first ngspice call

def test_simulate_fails_clearly_without_its_files(tmp_path):
    env = {"SIGNOFF_VDD": "3.3", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    with pytest.raises(BlockError, match="SIGNOFF_HEADER names no file"):
        blocks.simulate(env, tmp_path)
    with pytest.raises(BlockError, match="SIGNOFF_VDD"):
        blocks.simulate({**env, "SIGNOFF_VDD": "three"}, tmp_path)


def test_result_check_rejects_non_floats():
    blocks._check_finite({"a": 1.0, "b": {"c": [1.0, 2.0]}, "runs": [{"deck": "x.sp", "cpu_s": 1.0}]})
    with pytest.raises(BlockError, match=r"result.b.c\[1\]"):
        blocks._check_finite({"b": {"c": [1.0, float("nan")]}})
    with pytest.raises(BlockError):
        blocks._check_finite({"b": "text"})
