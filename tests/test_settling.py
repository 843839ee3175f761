"""Settling and memory measurement of the settling bench"""

import math

import numpy as np
import pytest

import settling

CLOCK = 62.5e-9
START = 0.5e-6
VAG = 1.5


def ramp(time, start, stop, high=1.2):
    """A logic pulse with 1 ns edges."""
    rise = np.clip((time - start) / 1e-9, 0, 1)
    fall = np.clip((time - stop) / 1e-9, 0, 1)
    return high * (rise - fall)


def exponential(time, edge, step, tau, before=VAG):
    after = before + step * (1 - np.exp(-np.clip(time - edge, 0, None) / tau))
    return np.where(time > edge, after, before)


def bench_waves(tau_int1=0.1e-6, tau_int2=0.1e-6, step=1.0, memory=(3e-5, 1e-4)):
    """Waves laid out as the settling bench writes them, with single-pole steps."""
    time = np.arange(0, START + 97 * CLOCK, 1e-9)
    p1_start = START
    p2_start = START + 49 * CLOCK
    waves = {
        "v(p1_a_s)": ramp(time, p1_start, START + 48 * CLOCK),
        "v(p2_a_s)": ramp(time, p2_start, START + 97 * CLOCK),
        "v(slot_a_s)": ramp(time, START, START + 96 * CLOCK),
        "v(clamp1_n_s)": ramp(time, START - CLOCK, START + 49 * CLOCK),
        "v(clamp2_n_s)": ramp(time, START + 47 * CLOCK, 1.0),
        "v(p1_a_m)": ramp(time, START, START + 15 * CLOCK),
        "v(p2_a_m)": ramp(time, START + 16 * CLOCK, START + 31 * CLOCK),
        "v(p1_b_m)": ramp(time, START + 32 * CLOCK, START + 47 * CLOCK),
        "v(p2_b_m)": ramp(time, START + 48 * CLOCK, START + 63 * CLOCK),
    }
    for chip, sign in (("rise", 1), ("fall", -1)):
        # Take each integrator's step at its own edge and hold the clamp level elsewhere
        v1 = exponential(time, p1_start + 1e-9, sign * step, tau_int1)
        waves[f"v(x{chip}.v1)"] = np.where(time < START + 48 * CLOCK, v1, VAG)
        waves[f"v(out_{chip})"] = exponential(time, p2_start + 1e-9, sign * step, tau_int2)

    # Make channel B carry the given fraction of channel A, with opposite signs in the two chips
    for chip, sign in (("up", 1), ("down", -1)):
        v1 = np.full_like(time, VAG)
        v1[(time > START) & (time < START + 16 * CLOCK)] = VAG + sign * 1.0
        v1[(time > START + 32 * CLOCK) & (time < START + 48 * CLOCK)] = VAG + sign * memory[0]
        out = np.full_like(time, VAG)
        out[(time > START + 16 * CLOCK) & (time < START + 32 * CLOCK)] = VAG + sign * 1.0
        out[(time > START + 48 * CLOCK) & (time < START + 64 * CLOCK)] = VAG + sign * memory[1]
        waves[f"v(x{chip}.v1)"] = v1
        waves[f"v(out_{chip})"] = out
    return time, waves


def write_waves(path, time, waves):
    columns = []
    for name in settling.COLUMNS:
        columns += [time, waves[name]]
    header = " ".join(f"time {name}" for name in settling.COLUMNS)
    np.savetxt(path, np.column_stack(columns), header=header, comments=" ", fmt="%.10e")


def test_single_pole_settles_in_tau_times_ln_1000():
    time = np.arange(0, 4e-6, 2e-9)
    wave = exponential(time, 0.5e-6, 1.0, 0.1e-6)
    figures = settling.settle(time, wave, 0.5e-6, 3.5e-6, 1.0)
    print(f"single pole of 100 ns: {figures['settle_us']:.4f} us")
    assert figures["settle_us"] == pytest.approx(0.1 * math.log(1000), rel=0.01)
    assert figures["step_v"] == pytest.approx(1.0, abs=1e-6)


def test_falling_step_settles_alike():
    time = np.arange(0, 4e-6, 2e-9)
    wave = exponential(time, 0.5e-6, -1.0, 0.1e-6)
    figures = settling.settle(time, wave, 0.5e-6, 3.5e-6, -1.0)
    assert figures["settle_us"] == pytest.approx(0.1 * math.log(1000), rel=0.01)


def test_error_read_at_one_microsecond():
    time = np.arange(0, 4e-6, 2e-9)
    wave = exponential(time, 0.5e-6, 1.0, 0.2e-6)
    figures = settling.settle(time, wave, 0.5e-6, 3.5e-6, 1.0)
    expected_mv = -1e3 * (math.exp(-5) - math.exp(-15))
    assert figures["error_1us_mv"] == pytest.approx(expected_mv, rel=0.01)


def test_slow_amplifier_reads_over_one_microsecond():
    time = np.arange(0, 4e-6, 2e-9)
    wave = exponential(time, 0.5e-6, 1.0, 0.3e-6)
    figures = settling.settle(time, wave, 0.5e-6, 3.5e-6, 1.0)
    print(f"single pole of 300 ns: {figures['settle_us']:.4f} us")
    assert figures["settle_us"] > 1.0
    assert figures["settle_us"] == pytest.approx(0.3 * math.log(1000), rel=0.02)


def test_overshoot_is_caught_from_above():
    # A ring that leaves the band from above must count as well as an approach from below
    time = np.arange(0, 4e-6, 1e-9)
    edge = 0.5e-6
    t = np.clip(time - edge, 0, None)
    wave = VAG + 1.0 - np.exp(-t / 0.05e-6) * np.cos(2 * np.pi * t / 0.4e-6)
    wave = np.where(time > edge, wave, VAG)
    figures = settling.settle(time, wave, edge, 3.5e-6, 1.0)
    error = np.abs(wave - wave[np.searchsorted(time, 3.5e-6)])
    last = time[(error > 1e-3) & (time < 3.5e-6)][-1] - edge
    assert figures["settle_us"] == pytest.approx(last * 1e6, abs=0.002)


def test_step_of_the_wrong_size_fails():
    time = np.arange(0, 4e-6, 2e-9)
    wave = exponential(time, 0.5e-6, 0.89, 0.1e-6)
    with pytest.raises(settling.SettlingError, match="outside"):
        settling.settle(time, wave, 0.5e-6, 3.5e-6, 1.0)


def test_step_of_the_wrong_sign_fails():
    time = np.arange(0, 4e-6, 2e-9)
    wave = exponential(time, 0.5e-6, -1.0, 0.1e-6)
    with pytest.raises(settling.SettlingError, match="outside"):
        settling.settle(time, wave, 0.5e-6, 3.5e-6, 1.0)


def test_window_ending_near_the_read_instant_fails():
    time = np.arange(0, 4e-6, 2e-9)
    wave = exponential(time, 0.5e-6, 1.0, 0.1e-6)
    with pytest.raises(settling.SettlingError, match="shorter"):
        settling.settle(time, wave, 0.5e-6, 1.535e-6, 1.0)


def test_memory_in_both_orders():
    assert settling.memory_db(VAG + 1e-5, VAG - 1e-5, VAG + 1, VAG - 1) == pytest.approx(-100.0, abs=1e-6)
    assert settling.memory_db(VAG - 1e-5, VAG + 1e-5, VAG - 1, VAG + 1) == pytest.approx(-100.0, abs=1e-6)
    assert settling.memory_db(VAG + 3e-4, VAG + 1e-4, VAG + 1, VAG - 1) == pytest.approx(-80.0, abs=1e-6)


def test_memory_needs_opposite_chips():
    with pytest.raises(settling.SettlingError, match="differs by only"):
        settling.memory_db(VAG, VAG, VAG + 1, VAG + 1)


def test_bench_file_gives_known_figures(tmp_path):
    path = tmp_path / "settle_waves.txt"
    write_waves(path, *bench_waves(tau_int1=0.1e-6, tau_int2=0.12e-6, memory=(3e-5, 1e-4)))
    results, levels, memory = settling.measure(path)
    print("synthetic bench:", {key: round(value["settle_us"], 4) for key, value in results.items()})
    for chip in ("rise", "fall"):
        assert results[("int1", chip)]["settle_us"] == pytest.approx(0.1 * math.log(1000) + 0.001, abs=0.005)
        assert results[("int2", chip)]["settle_us"] == pytest.approx(0.12 * math.log(1000) + 0.001, abs=0.005)
    assert memory["int1"] == pytest.approx(20 * math.log10(3e-5), abs=0.01)
    assert memory["int2"] == pytest.approx(20 * math.log10(1e-4), abs=0.01)


def test_bench_file_with_a_slow_integrator_reads_over_one_microsecond(tmp_path):
    path = tmp_path / "settle_waves.txt"
    write_waves(path, *bench_waves(tau_int2=0.3e-6))
    results, _, _ = settling.measure(path)
    assert results[("int2", "rise")]["settle_us"] > 1.0
    assert results[("int1", "rise")]["settle_us"] < 1.0


def test_bench_file_with_a_short_step_fails(tmp_path):
    path = tmp_path / "settle_waves.txt"
    write_waves(path, *bench_waves(step=0.89))
    with pytest.raises(settling.SettlingError, match="int1 of the rise chip: step of \\+0.89"):
        settling.measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(settling.SettlingError, match="no waveform file"):
        settling.measure(tmp_path / "settle_waves.txt")


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "settle_waves.txt"
    write_waves(path, *bench_waves())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4000]) + "\n")
    with pytest.raises(settling.SettlingError, match="crossing|truncated"):
        settling.measure(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "settle_waves.txt"
    write_waves(path, *bench_waves())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(settling.SettlingError, match="garbled"):
        settling.measure(path)


def test_file_cut_inside_a_row_fails(tmp_path):
    path = tmp_path / "settle_waves.txt"
    write_waves(path, *bench_waves())
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(settling.SettlingError):
        settling.measure(path)


def test_file_with_other_columns_fails(tmp_path):
    path = tmp_path / "settle_waves.txt"
    write_waves(path, *bench_waves())
    text = path.read_text().replace("v(out_rise)", "v(out_fall)", 1)
    path.write_text(text)
    with pytest.raises(settling.SettlingError, match="columns"):
        settling.measure(path)


def test_operating_point_that_converged_passes(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n"
                    "Initial Transient Solution\n")
    settling.check_operating_point(path)


def test_transient_op_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Warning: source stepping failed\nNote: Transient op started\n"
                    "Note: Transient op finished successfully\n\nInitial Transient Solution\n")
    with pytest.raises(settling.SettlingError, match="transient op"):
        settling.check_operating_point(path)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(settling.SettlingError, match="no simulator log"):
        settling.check_operating_point(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("")
    with pytest.raises(settling.SettlingError, match="no operating point"):
        settling.check_operating_point(tmp_path / "run.log")
