"""Readings and statistics of the seeded noise transient"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noise_transient as nt

CASES = Path(__file__).resolve().parent / "cases"
RECORD = CASES / "noise_transient_record.txt"
NOISE_LOG = CASES / "noise_transient_noise.log"

# What the made-up record holds: CI's change in each of 12 slots after a warm-up slot, and X
# just before each clamp opens (uV)
SLOTS = 12
STEPS_UV = [25, -40, -5, -75, 20, -10, -30, 35, -45, 5, -60, 0]
X_UV = [80, -20, 55, 110, -90, 10, -35, 70, -5, 40, -65, 25, -15]


def test_record_is_read_at_every_slot():
    readings = nt.read_record(RECORD, SLOTS)
    print(f"read {readings['ci'].size} CI values and {readings['x'].size} X values")
    assert np.allclose(np.diff(readings["ci"]) * 1e6, STEPS_UV, atol=1e-9)
    assert np.allclose((readings["x"] - 1.5) * 1e6, X_UV, atol=1e-9)


def test_increments_of_the_record():
    found = nt.increments(nt.read_record(RECORD, SLOTS)["ci"])
    steps = np.array(STEPS_UV) * 1e-6
    var = np.var(steps, ddof=1)
    print(f"variance {found['var_v2'] * 1e12:.2f} uV^2 +/- {found['error_v2'] * 1e12:.2f}, mean "
          f"{found['mean_v'] * 1e6:+.2f} uV, lag-one {found['lag1']:+.3f}")
    assert found["count"] == SLOTS
    assert found["mean_v"] == pytest.approx(steps.mean(), abs=1e-12)
    assert found["var_v2"] == pytest.approx(var, rel=1e-9)
    assert found["error_v2"] == pytest.approx(var * math.sqrt(2 / (SLOTS - 1)), rel=1e-9)


def test_truncated_record_stops(tmp_path):
    lines = RECORD.read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-3]) + "\n")
    print("record short of its last reading")
    with pytest.raises(nt.NoiseCheckError, match="truncated"):
        nt.read_record(cut, SLOTS)


def test_record_cut_inside_a_line_stops(tmp_path):
    text = RECORD.read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:len(text) - 30])
    print("record ending halfway through a line")
    with pytest.raises(nt.NoiseCheckError, match="garbled|truncated"):
        nt.read_record(cut, SLOTS)


def test_record_with_a_gap_stops(tmp_path):
    lines = RECORD.read_text().splitlines()
    # Drop the points on either side of slot 5's CI reading
    kept = [line for line in lines if not line.split()[0].startswith(("1.1977", "1.1983"))]
    assert len(kept) == len(lines) - 2
    gap = tmp_path / "gap.txt"
    gap.write_text("\n".join(kept) + "\n")
    print("record with no points within 10 ns of one reading")
    with pytest.raises(nt.NoiseCheckError, match="gap"):
        nt.read_record(gap, SLOTS)


def test_garbled_record_stops(tmp_path):
    lines = RECORD.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(nt.NoiseCheckError, match="garbled"):
        nt.read_record(bad, SLOTS)
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("\n".join([" time v(cy) v(x)"] + lines[1:]) + "\n")
    with pytest.raises(nt.NoiseCheckError, match="columns"):
        nt.read_record(wrong, SLOTS)
    with pytest.raises(nt.NoiseCheckError, match="no transient record"):
        nt.read_record(tmp_path / "absent.txt", SLOTS)


def test_variance_error_matches_the_spread():
    rng = np.random.default_rng(7)
    sigma = 30e-6
    estimates = np.array([nt.increments(np.cumsum(rng.normal(-15e-6, sigma, 401)))["var_v2"]
                          for _ in range(2000)])
    predicted = nt.increments(np.cumsum(rng.normal(-15e-6, sigma, 401)))["error_v2"] / sigma ** 2
    print(f"400 slots: mean estimate {estimates.mean() / sigma ** 2:.4f} of the truth, spread "
          f"{estimates.std() / sigma ** 2:.4f}, predicted about {predicted:.4f}")
    assert estimates.mean() / sigma ** 2 == pytest.approx(1.0, abs=0.01)
    assert estimates.std() / sigma ** 2 == pytest.approx(math.sqrt(2 / 399), rel=0.1)


def test_share_fitted_to_the_slots():
    rng = np.random.default_rng(3)
    samples = rng.normal(0, 70e-6, 400)
    changes = -0.57 * samples + rng.normal(0, 20e-6, 400) - 15e-6
    share, error = nt.fitted_share(changes, samples)
    print(f"share {share:.4f} +/- {error:.4f} against 0.57")
    assert share == pytest.approx(0.57, abs=3 * error)
    assert error == pytest.approx(20e-6 / (70e-6 * math.sqrt(400)), rel=0.15)
    with pytest.raises(nt.NoiseCheckError, match="against"):
        nt.fitted_share(changes[:-1], samples)


def test_too_few_slots_stop():
    with pytest.raises(nt.NoiseCheckError, match="only"):
        nt.increments(np.arange(5.0))


def test_noise_generators_without_device_totals():
    lines = nt.section(NOISE_LOG.read_text(), "at 1 MHz")
    generators, total = nt.contributions(lines, "onoise_", "onoise_spectrum")
    groups = nt.by_group(generators)
    print(", ".join(f"{group} {power:.4g} V^2/Hz" for group, power in sorted(groups.items())))
    assert "n.xota.xin1.nsg13_hv_nmos" not in generators
    assert "n.xota.xrzp.nr1_body thermal noise" in generators
    assert total == pytest.approx(5.00504e-17, rel=1e-9)
    assert groups["ota"] == pytest.approx(41e-18, rel=1e-9)
    assert groups["bias"] == pytest.approx(5e-20, rel=1e-9)
    assert groups["switches"] == pytest.approx(9e-18, rel=1e-9)
    assert groups["capacitors"] == pytest.approx(4e-22, rel=1e-9)
    assert nt.printed(lines, "inoise_spectrum") == pytest.approx(7e-9)


def test_noise_totals_section():
    generators, total = nt.contributions(nt.section(NOISE_LOG.read_text(), "totals"), "onoise_total_", "onoise_total")
    assert total == pytest.approx(5.00504e-9, rel=1e-9)
    assert nt.by_group(generators)["ota"] == pytest.approx(41e-10, rel=1e-9)


def test_generators_that_miss_the_total_stop():
    lines = nt.section(NOISE_LOG.read_text(), "at 1 MHz")
    lines = [line.replace("6.000000000000e-09", "7.000000000000e-09") for line in lines]
    with pytest.raises(nt.NoiseCheckError, match="add up"):
        nt.contributions(lines, "onoise_", "onoise_spectrum")
    garbled = [line.replace("2.000000000000e-09", "2.0000e-0x") for line in nt.section(NOISE_LOG.read_text(), "at 1 MHz")]
    with pytest.raises(nt.NoiseCheckError, match="garbled"):
        nt.contributions(garbled, "onoise_", "onoise_spectrum")
    with pytest.raises(nt.NoiseCheckError, match="no 'totals' section"):
        nt.section("== at 1 MHz\n== end\n", "totals")


def test_unknown_instance_stops():
    with pytest.raises(nt.NoiseCheckError, match="no known instance"):
        nt.by_group({"n.xdac.xn.nsg13_hv_nmos_idid": 1e-18})


def test_flat_source_through_one_pole():
    freq = np.logspace(4, 9, 201)
    corner = 1e6
    gain2 = 1 / (1 + (freq / corner) ** 2)
    density = 1e-16
    white = nt.source_variance(freq, gain2, density, 0.0)
    shaped = nt.source_variance(freq, gain2, density, 5e-9)
    expected = density * corner * (math.atan(1e9 / corner) - math.atan(1e4 / corner))
    print(f"one pole at 1 MHz: {white:.4g} V^2 white against {expected:.4g}, {shaped / white:.4f} kept on a 5 ns grid")
    assert white == pytest.approx(expected, rel=1e-3)
    assert 0.98 < shaped / white < 1.0
    assert nt.bandwidth(freq, gain2) == pytest.approx(corner, rel=0.07)


def test_model_terms(tmp_path):
    good = tmp_path / "good"
    good.mkdir()
    (good / "noise_terms.json").write_text(json.dumps({"terms": {"d": {"int2_clamp_v2": 1.67e-9,
                                                                       "int2_ota_v2": 1.23e-9}}}))
    assert nt.model_terms(good) == {"int2_clamp_v2": 1.67e-9, "int2_ota_v2": 1.23e-9}
    with pytest.raises(nt.NoiseCheckError, match="no noise_terms.json"):
        nt.model_terms(tmp_path / "absent")
    for text in ('{"terms": {"d": {"int2_clamp_v2": 1.67e-9}}}', '{"terms": {"d": {"int2_clamp_v2": "x", '
                 '"int2_ota_v2": 1e-9}}}', '{"terms": ', '[1, 2]'):
        (good / "noise_terms.json").write_text(text)
        with pytest.raises(nt.NoiseCheckError, match="garbled"):
            nt.model_terms(good)
    (good / "noise_terms.json").write_text('{"terms": {"d": {"int2_clamp_v2": -1, "int2_ota_v2": 1e-9}}}')
    with pytest.raises(nt.NoiseCheckError, match="int2_clamp_v2 is -1"):
        nt.model_terms(good)
