"""Channel model on ideal blocks"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

import hz_fit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import channel_model  # noqa: E402
from model import channel, cosim
from model.assemble import AssembleError, parameters
from model.channel import CHANNELS, Blume, Params

UNIT = {c: hz_fit.CHANNELS[c][3] * 1e-3 for c in CHANNELS}
NOISE_FOUND = {"int1_v2": 1e-9, "x1_v2": 2e-9, "x1_ci1_v2": 0.5e-9, "int2_v2": 1e-9, "clamp2_v2": 4e-9}


def ideal(q1=None, q1_cal=None, q2=0.0, memory=0.0, coupling=0.0, error_poly=(0.0,), comparator_noise=0.0):
    """Nominal coefficients, an ideal amplifier and a trim of exactly 1 mV at the output a step."""
    channels = {}
    for c in CHANNELS:
        _, k1, k2, k3, k4 = hz_fit.CHANNELS[c]
        step = UNIT[c]
        channels[c] = {
            "k1": k1, "k2": k2, "k3": k3, "k4": k4, "load1": 1 + k3, "load2": 1 + k1 + k2 + k4,
            "q1_normal": (q1 or {}).get(c, 0.0), "q1_cal": (q1_cal or q1 or {}).get(c, 0.0), "q2": q2,
            "dac_pos": [0.5 * step, step, 2 * step, 4 * step, 8 * step],
            "dac_neg": [-0.5 * step, -step, -2 * step, -4 * step, -8 * step],
        }
    return {
        "channels": channels, "error_poly": list(error_poly), "settle1": 0.0, "settle2": 0.0,
        "memory1": memory, "memory2": memory, "coupling": coupling,
        "comparator_offset": 0.0, "comparator_noise": comparator_noise, "comparator_carry": 0.0,
        "noise1": dict.fromkeys(CHANNELS, 1e-10), "noise2": dict.fromkeys(CHANNELS, 1e-9),
    }


@pytest.mark.parametrize("c", CHANNELS)
def test_step_response_is_the_channels_h_of_z(c):
    model = Blume(Params.from_dict(ideal()))
    frames = 16
    outputs = model.run({c: np.full(frames, 0.5)}, dict.fromkeys(CHANNELS, 0), frames)
    g, c1, c0, _ = hz_fit.fit_step(outputs[c], 0.5)
    assert (g, c1, c0) == pytest.approx(hz_fit.nominal(c), abs=1e-9)


def test_offset_is_int1_charge_over_k3_and_int2_charge_leaves_none():
    q1 = {"a": 3 * UNIT["a"], "b": -2.5 * UNIT["b"], "c": 0.0, "d": 0.7 * UNIT["d"]}
    offsets = channel.settled_offsets(Params.from_dict(ideal(q1=q1, q2=40e-6)), dict.fromkeys(CHANNELS, 0))
    assert [offsets[c] * 1e3 for c in CHANNELS] == pytest.approx([3.0, -2.5, 0.0, 0.7], abs=1e-6)


@pytest.mark.parametrize("code,steps", [(0b001000, 8), (0b011000, 8.5), (0b101001, -9), (0b100001, -1)])
def test_trim_codes_add_their_steps(code, steps):
    ch = Params.from_dict(ideal()).channels["c"]
    assert channel.trim(ch, code) == pytest.approx(steps * UNIT["c"])
    with pytest.raises(ValueError):
        channel.trim(ch, 64)


def test_finite_gain_lowers_the_gain_and_noise_scales_with_its_variance():
    plain = Params.from_dict(ideal())
    lossy = Params.from_dict(ideal(error_poly=(0.0, 1e-2)))
    frames = 200
    n = np.arange(frames)
    tone = {"a": np.sin(2 * math.pi * 1000 * n * 8e-6)}
    zero = dict.fromkeys(CHANNELS, 0)
    assert np.ptp(Blume(lossy).run(tone, zero, frames)["a"][100:]) < np.ptp(Blume(plain).run(tone, zero, frames)["a"][100:])
    louder = ideal()
    louder["noise2"] = dict.fromkeys(CHANNELS, 4e-9)
    ratio = channel.noise_density(Params.from_dict(louder), "d", 6000) / channel.noise_density(plain, "d", 6000)
    gain1, gain2 = channel.loop_gains(plain.channels["d"], 6000)
    expected = math.sqrt((1e-10 * gain1 ** 2 + 4e-9 * gain2 ** 2) / (1e-10 * gain1 ** 2 + 1e-9 * gain2 ** 2))
    assert ratio == pytest.approx(expected, rel=1e-9)


def test_noise_gain_at_the_centre_matches_the_filter():
    ch = Params.from_dict(ideal()).channels["d"]
    _, gain2 = channel.loop_gains(ch, 6000)
    # A charge into INT2 reaches the output as the input does through C1
    assert gain2 * ch.k1 == pytest.approx(abs(hz_fit.response(*hz_fit.nominal("d"), 6000)), rel=1e-6)


def test_memory_carries_channel_a_into_b():
    frames = 1250
    n = np.arange(frames)
    tone = {"a": np.sin(2 * math.pi * 1000 * n * 8e-6)}
    zero = dict.fromkeys(CHANNELS, 0)
    quiet = Blume(Params.from_dict(ideal())).run(tone, zero, frames)["b"]
    leaky = Blume(Params.from_dict(ideal(memory=1e-4))).run(tone, zero, frames)["b"]
    assert np.ptp(quiet[-250:]) < 1e-12 < np.ptp(leaky[-250:])


def block_figures():
    """Block simulation figures of a 4 pF design with channel D's C2 and C3 the largest."""
    return {"ci1": dict.fromkeys(CHANNELS, 4e-12), "ci2": dict.fromkeys(CHANNELS, 4e-12), "c1": 0.31e-12,
            "c4": 0.31e-12, "c2": dict(zip(CHANNELS, [0.3e-12, 0.4e-12, 0.8e-12, 1.1e-12])),
            "c3": dict(zip(CHANNELS, [0.12e-12, 0.23e-12, 0.6e-12, 1.06e-12])),
            "cu": dict.fromkeys(CHANNELS, 10e-15), "ota_error_poly": [0.0], "clamp1_v2": 1e-9,
            "island_f": 0.15e-12, "noise_terms": {c: NOISE_FOUND for c in CHANNELS},
            "dac": {c: {"pos": [1.0] * 5, "neg": [-1.0] * 5} for c in CHANNELS}}


def test_parameters_refuse_a_missing_capacitor():
    cells = block_figures()
    cells["c2"] = dict.fromkeys(CHANNELS, 0.0)
    cells["c3"] = dict.fromkeys(CHANNELS, 0.5e-12)
    with pytest.raises(AssembleError):
        parameters(27, cells, {"settle": 0.0, "memory": 0.0}, 0.0, dict.fromkeys(CHANNELS, 0.0))


def test_flip_adds_channel_a_excess_to_every_channel():
    cells = block_figures()
    fringe = dict.fromkeys(CHANNELS, 0.0)
    settling = {"settle": 0.0, "memory": 0.0}
    plain = parameters(27, cells, settling, 0.0, fringe)["channels"]
    flip = {"k3": 0.031, "charge_square": -3e-4}
    shifted = parameters(27, cells, settling, 0.0, fringe, flip=flip)["channels"]
    assert shifted["a"]["k3"] == pytest.approx(0.031)
    for c in CHANNELS:
        assert shifted[c]["k3"] - plain[c]["k3"] == pytest.approx(0.031 - 0.03)
        assert shifted[c]["load1"] == plain[c]["load1"]
    with pytest.raises(AssembleError):
        parameters(27, cells, settling, 0.0, fringe, flip={"k3": 0.036, "charge_square": 0.0})


@pytest.mark.parametrize("residual", [{"a": -3.3, "b": 1.7, "c": -0.4, "d": 12.2},
                                      {"a": 12.2, "b": -0.4, "c": 1.7, "d": -3.3}])
def test_search_against_the_model_leaves_half_a_step(tmp_path, residual):
    q1 = {c: residual[c] * UNIT[c] for c in CHANNELS}
    args = tmp_path / "plant.json"
    args.write_text(json.dumps({"params": ideal(q1=q1), "seed": 7}))
    result = cosim.run_calibration("model.plant:Plant", str(args), str(tmp_path))
    codes = dict(zip(CHANNELS, result["codes"]))
    after = channel.settled_offsets(Params.from_dict(ideal(q1=q1)), codes)
    assert max(abs(v) for v in after.values()) <= 0.5e-3 + 1e-9
    assert result["cal_time_us"] < 500


def test_noise_terms_add_on_their_integrators():
    cells = block_figures()
    params = parameters(85, cells, {"settle": 0.0, "memory": 0.0}, 0.0, dict.fromkeys(CHANNELS, 0.0))
    d = params["noise_terms"]["d"]
    k2 = 1.1e-12 / 4e-12
    assert d["clamp2"] == pytest.approx(((0.31 + 1.1 + 0.31 + 0.15) / 4) ** 2 * 4e-9)
    assert d["clamp1"] == pytest.approx((0.15 / 4) ** 2 * 1e-9)
    assert d["x1"] == pytest.approx(k2 ** 2 * 2e-9)
    assert params["noise1"]["d"] == pytest.approx(d["ktc1"] + d["ota1"] + d["clamp1"])
    assert params["noise2"]["d"] == pytest.approx(d["ktc2"] + d["ota2"] + d["clamp2"] + d["x1"])
    assert params["noise12"]["d"] == pytest.approx(k2 * 0.5e-9)
    model = Params.from_dict(params)
    parts = channel.density_parts(model, "d", 6000.0)
    assert math.sqrt(sum(parts.values())) == pytest.approx(channel.noise_density(model, "d", 6000.0))


def test_correlated_charges_add_as_one_sequence():
    """A charge on INT1 that INT2 also receives, k2 times, is one source through both paths."""
    params = ideal()
    sigma2, k2 = 1e-9, params["channels"]["d"]["k2"]
    params["noise1"] = dict.fromkeys(CHANNELS, sigma2)
    params["noise2"] = dict.fromkeys(CHANNELS, k2 ** 2 * sigma2)
    params["noise12"] = dict.fromkeys(CHANNELS, k2 * sigma2)
    model = Params.from_dict(params)
    gain1, gain2 = channel.transfer(model.channels["d"], 6000.0)
    expected = math.sqrt(2 * channel.FRAME_S * sigma2 * abs(gain1 + k2 * gain2) ** 2)
    assert channel.noise_density(model, "d", 6000.0) == pytest.approx(expected)
    params["noise12"] = dict.fromkeys(CHANNELS, -k2 * sigma2)
    anti = channel.noise_density(Params.from_dict(params), "d", 6000.0)
    assert anti == pytest.approx(math.sqrt(2 * channel.FRAME_S * sigma2 * abs(gain1 - k2 * gain2) ** 2))



@pytest.mark.parametrize("poly,rise_db", [((0.0, 0.0, 2e-3), 6.02), ((0.0, 0.0, 0.0, 2e-3), 12.04)])
def test_thd_follows_the_order_of_the_term(poly, rise_db):
    params = Params.from_dict(ideal(error_poly=poly))
    codes = dict.fromkeys(CHANNELS, 0)
    full = channel_model.distortion(params, codes)
    half = channel_model.distortion(params, codes, output_vpp=1.0)
    for c in CHANNELS:
        assert full[c] - half[c] == pytest.approx(rise_db, abs=0.3)


def test_thd_is_judged_at_2vpp_peak_to_peak():
    params = Params.from_dict(ideal(error_poly=(0.0, 0.0, 2e-3)))
    record = channel_model.scaled_record(params, dict.fromkeys(CHANNELS, 0), "d", 6000.0, channel_model.OUTPUT_VPP)
    assert channel_model.OUTPUT_VPP == 2.0
    assert np.ptp(record) == pytest.approx(2.0, rel=0.02)
