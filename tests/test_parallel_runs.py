"""Runs started together in one folder"""

import os
import shutil
from pathlib import Path

import pytest

import wholechip as wc

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

DECK = """* One sg13_hv transistor, run {index}
.lib {models}/cornerMOShv.lib mos_tt
vdd d 0 1.5
vg g 0 {gate}
xm d g 0 0 sg13_hv_nmos w=1u l=0.45u
.control
tran 1n 0.010u 0 20n
wrdata current_{index}.txt i(vdd)
.endc
.end
"""


def test_four_runs_in_one_folder_all_load_the_models(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    if not (PDK / "osdi" / "psp103.osdi").is_file():
        pytest.fail(f"the kit's OSDI models are missing under {PDK}")

    # Start four runs at once, each with its own deck in the same folder
    decks = []
    for index in range(4):
        path = tmp_path / f"run_{index}.sp"
        path.write_text(DECK.format(index=index, models=PDK / "models", gate=1.0 + 0.2 * index))
        decks.append(path)
    assert wc.run_ngspice_parallel(decks) == 1

    # Check that every run drew current through its transistor
    currents = []
    for index in range(4):
        log = (tmp_path / f"run_{index}_try1.log").read_text()
        assert "Unknown model type" not in log
        values = [float(line.split()[1]) for line in (tmp_path / f"current_{index}.txt").read_text().split("\n") if line.strip()]
        currents.append(-values[-1])
    assert all(current > 1e-6 for current in currents)
    assert currents == sorted(currents)


def test_spiceinit_is_written_once_and_kept(tmp_path):
    wc.write_spiceinit(tmp_path)
    first = (tmp_path / ".spiceinit").stat().st_mtime_ns
    wc.write_spiceinit(tmp_path)
    assert (tmp_path / ".spiceinit").stat().st_mtime_ns == first
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()
    assert not list(tmp_path.glob(".spiceinit.*"))


def test_reversals_are_counted_per_frame():
    line = "time reversal (1.000e-06->0.990e-06)\n"
    wc.check_time_reversals(line * 32, "log", 2.0)
    with pytest.raises(wc.BenchError, match="33 time reversals"):
        wc.check_time_reversals(line * 33, "log", 2.0)
    with pytest.raises(wc.BenchError, match="longest|up to"):
        wc.check_time_reversals("time reversal (1.000e-06->0.960e-06)\n", "log", 2.0)


def test_logic_is_named_from_the_run_folder(tmp_path):
    # ngspice lowers the case of sim_args, so the logic must not be named by an absolute path
    folder = tmp_path / "Run.ABC"
    folder.mkdir()
    line = wc.logic_model(["+trim=0"])
    assert f'"{wc.LOGIC_NAME}"' in line and line == line.lower()
    wc.prepare_folder(folder)
    assert (folder / wc.LOGIC_NAME).read_bytes() == wc.vvp_path().read_bytes()
    assert (folder / ".spiceinit").is_file()
