#!/usr/bin/env python3
"""Blume channel model with its block simulations and the search co-simulated"""

import concurrent.futures
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import wholechip as wc
from model import assemble, blocks, comparator_block, cosim, flip_block, residual, settling_block, spectrum
from model.channel import (CHANNELS, FRAME_S, NOISE_TERMS, Blume, Params, density_parts, noise_density,
                           settled_offsets)

FS = 1 / FRAME_S
CENTRES = {"a": 1000.0, "b": 1500.0, "c": 3500.0, "d": 6000.0}
SEED_BASE = 20261224

# Crosstalk and THD records: long enough to settle (the poles decay by 0.963 a frame), then a
# whole number of periods of every tone
WARM_FRAMES = 1250
RECORD_FRAMES = 1000
AMPLITUDE_V = 1.0
# THD is judged at 2 Vpp at the output, peak to peak
OUTPUT_VPP = 2.0
LEVEL_TOLERANCE = 0.01


def subfolder(folder, name):
    path = Path(folder) / name
    path.mkdir(exist_ok=True)
    return path


def tone_inputs(levels, frames):
    n = np.arange(frames)
    return {c: amplitude * np.sin(2 * math.pi * frequency * n / FS) for c, (amplitude, frequency) in levels.items()}


def crosstalk(params, codes):
    """B's output at 1 kHz over A's, with A at 1 kHz and B at 1.5 kHz."""
    frames = WARM_FRAMES + RECORD_FRAMES
    inputs = tone_inputs({"a": (AMPLITUDE_V, 1000.0), "b": (AMPLITUDE_V, 1500.0)}, frames)
    outputs = Blume(params).run(inputs, codes, frames)
    record = {c: outputs[c][WARM_FRAMES:] - np.mean(outputs[c][WARM_FRAMES:]) for c in "ab"}
    return spectrum.crosstalk_db(record["b"], record["a"], FS, 1000.0, RECORD_FRAMES), \
        2 * abs(spectrum.tone(record["a"], FS, 1000.0, expected=RECORD_FRAMES))


def scaled_record(params, codes, c, frequency, output_vpp):
    """Channel c's output record with its input scaled until the output spans output_vpp."""
    frames = WARM_FRAMES + RECORD_FRAMES
    amplitude = output_vpp / 2
    for _ in range(3):
        outputs = Blume(params).run(tone_inputs({c: (amplitude, frequency)}, frames), codes, frames)
        record = outputs[c][WARM_FRAMES:] - np.mean(outputs[c][WARM_FRAMES:])
        # The tone's amplitude is its peak, so twice it is the span
        reached = 2 * abs(spectrum.tone(record, FS, frequency, expected=RECORD_FRAMES))
        if abs(reached / output_vpp - 1) < LEVEL_TOLERANCE:
            return record
        amplitude *= output_vpp / reached
    raise ValueError(f"channel {c}: the output reached {reached:.4f} Vpp, not {output_vpp:g}")


def distortion(params, codes, output_vpp=OUTPUT_VPP):
    """THD of each channel at its centre with output_vpp, peak to peak, at the output."""
    return {c: spectrum.thd_db(scaled_record(params, codes, c, centre, output_vpp), FS, centre,
                               expected=RECORD_FRAMES)
            for c, centre in CENTRES.items()}


def print_noise(params, c, frequency):
    """Each noise term a frame on CI and the density that it leaves at a frequency."""
    parts = density_parts(params, c, frequency)
    total = math.sqrt(sum(parts.values()))
    print(f"model: noise of channel {c.upper()} at {frequency:g} Hz, each term a frame on CI and its share of the "
          f"squared density", flush=True)
    terms = params.noise_terms[c]
    for name, (integrator, label) in NOISE_TERMS.items():
        if name == "x1_ci1":
            variance = params.noise12[c]
        else:
            variance = terms[name]
        share = parts[name]
        print(f"  {integrator:4s} {label:50s} {variance * 1e12:9.1f} uV^2 {share * 1e12:+8.3f} (uV/rtHz)^2", flush=True)
        print(f"noise_{name}_{c}_uv2 = {variance * 1e12:.3f}")
    print(f"  total {total * 1e6:.3f} uV/rtHz", flush=True)
    return total


def calibrate(params, folder, seed):
    """Run the search in Icarus against the model and return its codes and time."""
    arguments = Path(folder) / "plant.json"
    arguments.write_text(json.dumps({"params": params, "seed": seed}))
    return cosim.run_calibration("model.plant:Plant", str(arguments), str(folder))


def main():
    if sys.argv[1:]:
        raise wc.BenchError(f"unknown arguments {' '.join(sys.argv[1:])}")
    env = wc.environment()
    folder = Path(env["SIGNOFF_DIR"])
    seed = SEED_BASE + int(env.get("SIGNOFF_SEED") or 0)

    # Run the residual charge's two block runs beside the shorter block simulations
    print("model: block simulations at this corner and sample", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        charges_run = pool.submit(residual.simulate, env, subfolder(folder, "residual"))
        cells = blocks.simulate(env, subfolder(folder, "blocks"))
        comparator = comparator_block.simulate(env, folder)
        settling = settling_block.simulate(env, subfolder(folder, "settling"), cells["operating_point"])
        flip = flip_block.simulate(env, subfolder(folder, "flip"), cells["operating_point"])
        charges = charges_run.result()

    fringe = assemble.own_plates(env["SIGNOFF_NETLIST"])
    print(f"model: settling {settling['settle']:.2e} of a step left, {settling['memory']:+.2e} carried across the clamp; "
          f"comparator offset {comparator['offset_v'] * 1e6:+.1f} uV, noise {comparator['noise_v'] * 1e6:.1f} uV rms; "
          f"INT1 charge {flip['charge_square'] * 1e6:+.0f} uV a frame per V^2 of the held VO, C3 {flip['k3']:.5f} of CI "
          f"on channel A from the flip against {flip['k3'] - assemble.flip_shift(cells, fringe, flip):.5f} from the "
          f"capacitors",
          flush=True)
    plates, unshielded = assemble.plate_coupling(env["SIGNOFF_NETLIST"])
    params = assemble.parameters(float(env["SIGNOFF_TEMP"]), cells, settling, plates, fringe, charges, comparator, flip)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1))
    model_params = Params.from_dict(params)
    # Keep each term a frame on CI, and the .noise figures behind them, for checks outside CI
    terms = {}
    for c in CHANNELS:
        terms[c] = {f"{name}_v2": value for name, value in params["noise_terms"][c].items()}
        terms[c].update({f"noise_{name}": value for name, value in cells["noise_terms"][c].items()})
        if "ota2" in params["noise_terms"][c]:
            terms[c]["int2_ota_v2"] = params["noise_terms"][c]["ota2"]
            terms[c]["int2_clamp_v2"] = params["noise_terms"][c]["clamp2"]
    (folder / "noise_terms.json").write_text(json.dumps({
        "temperature_c": float(env["SIGNOFF_TEMP"]), "island_f": cells["island_f"],
        "clamp1_noise_v2": cells["clamp1_v2"], "ci1_f": cells["ci1"], "ci2_f": cells["ci2"], "terms": terms},
        indent=1))
    for c in CHANNELS:
        print(f"model: INT1 noise a frame on channel {c.upper()}, drawn into V1 in calibration: "
              f"{math.sqrt(params['noise1'][c]) * 1e6:.1f} uV rms", flush=True)

    # Calibrate with the search co-simulated, then read each channel in normal operation
    print("model: calibration co-simulated in Icarus", flush=True)
    result = calibrate(params, subfolder(folder, "cosim"), seed)
    codes = dict(zip(CHANNELS, result["codes"]))
    before = settled_offsets(model_params, dict.fromkeys(CHANNELS, 0))
    after = settled_offsets(model_params, codes)
    for c in CHANNELS:
        ch = params["channels"][c]
        step = ch["dac_pos"][1]
        difference = (ch["q1_normal"] - ch["q1_cal"]) / step
        sign = "-" if codes[c] & 0x20 else "+"
        magnitude = (codes[c] & 0xF) + 0.5 * ((codes[c] >> 4) & 1)
        print(f"channel {c}: offset {before[c] * 1e3:+.3f} mV before and {after[c] * 1e3:+.3f} mV after, "
              f"code {codes[c]} ({sign}{magnitude:.1f} steps); residual {ch['q1_cal'] / step:+.2f} steps in "
              f"calibration, {ch['q1_normal'] / step:+.2f} in normal operation, difference {difference:+.2f}", flush=True)
        print(f"offset_before_{c}_mv = {before[c] * 1e3:.4f}")
        print(f"offset_after_{c}_mv = {after[c] * 1e3:.4f}")
        print(f"code_{c} = {codes[c]}")
        print(f"mode_difference_{c}_steps = {difference:.4f}")

    # Judge the model's figures
    talk, level = crosstalk(model_params, codes)
    # The same record with the shields' effect left out, a bound
    bound = Params.from_dict({**params, "coupling": params["coupling"] * unshielded / plates})
    talk_unshielded, _ = crosstalk(bound, codes)
    print(f"model: crosstalk {talk:.2f} dB with {plates * 1e15:.3f} fF between the plates, "
          f"{talk_unshielded:.2f} dB with the {unshielded * 1e15:.3f} fF of no shield", flush=True)
    print(f"crosstalk_unshielded_db = {talk_unshielded:.2f}")
    thd = distortion(model_params, codes)
    noise = print_noise(model_params, "d", CENTRES["d"])
    if not math.isclose(noise, noise_density(model_params, "d", CENTRES["d"]), rel_tol=1e-9):
        raise ValueError("the noise terms do not add up to the density")
    print(f"model: channel A at {level:.2f} Vpp for crosstalk; THD at {OUTPUT_VPP:g} Vpp "
          f"{', '.join(f'{c} {v:.1f} dB' for c, v in thd.items())}; noise at channel D's centre "
          f"{noise * 1e6:.2f} uV/rtHz, CDS's two samples of each amplifier and kT/C folded", flush=True)
    print(f"offset_before_mv = {max(abs(v) for v in before.values()) * 1e3:.4f}")
    print(f"offset_after_mv = {max(abs(v) for v in after.values()) * 1e3:.4f}")
    print(f"cal_time_us = {result['cal_time_us']:.3f}")
    print(f"crosstalk_db = {talk:.2f}")
    print(f"noise_uv = {noise * 1e6:.4f}")
    print(f"thd_db = {max(thd.values()):.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: the simulations of this run took {used.ru_utime + used.ru_stime:.0f} s of CPU", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (wc.BenchError, blocks.BlockError, comparator_block.ComparatorError, cosim.CosimError,
            spectrum.SpectrumError, ValueError) as error:
        wc.fail(error)
