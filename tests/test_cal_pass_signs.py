"""Signs that the calibration pass leaves in each run"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cal_pass
import wholechip as wc


def header(tmp_path, section):
    path = tmp_path / "header.spice"
    path.write_text(f".lib /kit/cornerMOShv.lib {section}\n.option seed=1\n")
    return {"SIGNOFF_HEADER": str(path)}


def test_corner_reads_both_signs_on_every_channel(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    passes = cal_pass.pass_signs(header(tmp_path, "mos_ff"))
    assert passes == {"pos": {c: 1 for c in wc.CHANNELS}, "neg": {c: -1 for c in wc.CHANNELS}}


def test_samples_split_the_signs_and_swap_them(tmp_path, monkeypatch):
    env = header(tmp_path, "mos_tt_mismatch")
    seen = {c: set() for c in wc.CHANNELS}
    for seed in range(1, 6):
        monkeypatch.setenv("SIGNOFF_SEED", str(seed))
        passes = cal_pass.pass_signs(env)
        assert list(passes) == ["split"]
        signs = passes["split"]
        assert sorted(signs.values()) == [-1, -1, 1, 1]
        assert signs["a"] == signs["c"] == -signs["b"]
        for c, sign in signs.items():
            seen[c].add(sign)
    assert all(s == {1, -1} for s in seen.values())


def test_sample_without_seed_stops(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    with pytest.raises(wc.BenchError, match="SIGNOFF_SEED"):
        cal_pass.pass_signs(header(tmp_path, "mos_tt_mismatch"))


def test_header_without_sections_stops(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".option seed=1\n")
    with pytest.raises(wc.BenchError, match="no model section"):
        cal_pass.pass_signs({"SIGNOFF_HEADER": str(path)})
