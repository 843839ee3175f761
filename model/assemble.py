"""Model parameters from the block simulations"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import coupling
from model import coupling_floor
from model.channel import BOLTZMANN, CHANNELS

# Binary units and the half unit of each trim DAC
DAC_UNITS = 15.5


class AssembleError(ValueError):
    pass


def core_lines(netlist):
    """Lines of the integrator core's subcircuit in a netlist."""
    lines, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "integrator"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside:
            lines.append(line)
    if not lines:
        raise AssembleError(f"{netlist} holds no integrator subcircuit")
    return lines


def extracted_coupling(netlist):
    """Largest plate-to-plate capacitance between two channels in the extracted core, F."""
    pairs = coupling.channel_pairs(coupling.plate_capacitances(core_lines(netlist)))
    return max(sum(parts.values()) for parts in pairs.values())


def own_plates(netlist):
    """Capacitance that the extracted core adds across each channel's own plates, F."""
    found = coupling.plate_capacitances(core_lines(netlist))
    return {c: found.get((f"x{c}", f"y{c}"), 0.0) for c in CHANNELS}


def plate_coupling(netlist):
    """The extracted coupling where the extractor sees one, else the geometry's floor."""
    extracted = extracted_coupling(netlist)
    floor = coupling_floor.estimate()
    used = "extracted" if extracted >= floor else "floor"
    print(f"model: plate coupling {extracted * 1e15:.3f} fF extracted, {floor * 1e15:.3f} fF floor from the "
          f"geometry, the {used} used", flush=True)
    return max(extracted, floor)


def flip_shift(cells, fringe, flip):
    """C3's share of CI that the flip reads on channel A beyond its capacitors' share.

    The switches carry a charge in proportion to the level that C3 held, which the capacitor
    deck does not see. The switches and CI are alike in every channel, so channel A's excess
    is added to every channel's share.
    """
    if not flip:
        return 0.0
    capacitors = cells["c3"]["a"] / (cells["ci1"]["a"] + fringe["a"])
    shift = flip["k3"] - capacitors
    if not np.isfinite(shift) or abs(shift) > 0.1 * capacitors:
        raise AssembleError(f"the flip reads C3's share on channel A as {flip['k3']:.5f} against "
                            f"{capacitors:.5f} from the capacitors, more than 10% apart")
    return float(shift)


def parameters(temperature_c, cells, settling, coupling_farads, fringe, charges=None, comparator=None, flip=None):
    """The model's parameters; with no charges, comparator or flip those terms are zero.

    fringe holds the extracted capacitance beside each channel's cap_cmim, which both
    integrators carry.
    """
    temperature = temperature_c + 273.15
    channels, noise1, noise2 = {}, {}, {}
    k3_shift = flip_shift(cells, fringe, flip)
    for c in CHANNELS:
        ci1, ci2 = cells["ci1"][c] + fringe[c], cells["ci2"][c] + fringe[c]
        k1, k2, k4 = cells["c1"] / ci2, cells["c2"][c] / ci2, cells["c4"] / ci2
        k3 = cells["c3"][c] / ci1 + k3_shift
        dac_total = DAC_UNITS * cells["cu"][c]
        load1 = 1 + cells["c3"][c] / ci1 + dac_total / ci1
        load2 = 1 + k1 + k2 + k4
        q1_normal = q1_cal = q2 = 0.0
        if charges is not None:
            normal = charges["normal"][c]
            # Take V1's change less the C3 term, and INT2's less its C2 and C4 terms
            q1_normal = normal["int1"] + k3 * normal["vo_held"]
            q2 = normal["int2"] - k2 * normal["v1_sampled"] + k4 * normal["vo_after"]
            if "cal" in charges:
                q1_cal = charges["cal"][c]["int1"]
        channels[c] = {
            "k1": k1, "k2": k2, "k3": k3, "k4": k4, "load1": load1, "load2": load2,
            "q1_normal": q1_normal, "q1_cal": q1_cal, "q2": q2,
            "dac_pos": list(cells["dac"][c]["pos"]),
            "dac_neg": list(cells["dac"][c]["neg"]),
            # Channel A's square term stands for every channel, since the switches that carry it
            # are alike in every channel
            "charge_square": flip["charge_square"] if flip else 0.0,
        }

        # Sum kT/C of the branches, sampled and transferred each frame, and the noise that the
        # amplifier and the channel switches leave across CI as its switches open. The clamp's
        # own sample reaches CI only through X's parasitic, a thirtieth of CI, and is left out.
        kt = BOLTZMANN * temperature
        noise1[c] = 2 * kt * (cells["c3"][c] + dac_total) / ci1 ** 2 + cells["ota_noise_int1_v2"]
        noise2[c] = 2 * kt * (cells["c1"] + cells["c2"][c] + cells["c4"]) / ci2 ** 2 + cells["ota_noise_int2_v2"]
        if not all(np.isfinite([k1, k2, k3, k4, noise1[c], noise2[c]])) or min(k1, k2, k3, k4) <= 0:
            raise AssembleError(f"channel {c}: coefficients or noise not positive and finite")
    ci_mean = float(np.mean([cells["ci1"][c] + fringe[c] for c in CHANNELS]))
    comparator = comparator or {}
    return {
        "channels": channels,
        "error_poly": list(cells["ota_error_poly"]),
        "settle1": settling["settle"], "settle2": settling["settle"],
        "memory1": settling["memory"], "memory2": settling["memory"],
        "coupling": coupling_farads / ci_mean,
        "comparator_offset": comparator.get("offset_v", 0.0),
        "comparator_noise": comparator.get("noise_v", 0.0),
        "comparator_carry": comparator.get("carry", 0.0),
        "noise1": noise1, "noise2": noise2,
    }
