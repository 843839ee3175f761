"""Model parameters from the block simulations"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import coupling
from model.channel import BOLTZMANN, CHANNELS, NOISE_TERMS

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


def plate_coupling(netlist, figures=None):
    """The larger of the coupling in the extracted netlist and the drawn core's measured figure.

    figures is the path that make layout writes. Returns the coupling used and the unshielded
    bound, both in F.
    """
    extracted = extracted_coupling(netlist)
    try:
        measured, label, unshielded = coupling.figures(*([figures] if figures else []))
    except ValueError as error:
        raise AssembleError(f"no plate coupling of the drawn core: {error}") from None
    used = max(extracted, measured)
    print(f"model: plate coupling {used * 1e15:.3f} fF used: {label}; {extracted * 1e15:.3f} fF in the "
          f"simulated netlist; {unshielded * 1e15:.3f} fF with the shields left out", flush=True)
    print(f"coupling_ff = {used * 1e15:.4f}")
    print(f"coupling_unshielded_ff = {unshielded * 1e15:.4f}")
    return used, unshielded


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
    channels, noise1, noise2, noise12, terms = {}, {}, {}, {}, {}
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

        # CDS samples each amplifier twice a frame, as its clamp opens and as its channel's
        # switches open, so both white variances add on CI, beside kT/C of the branches. X1's noise
        # rides on V1 when C2 samples it and is correlated with what CI1 keeps. INT2's terms are
        # simulated for the noise row's channel only.
        kt = BOLTZMANN * temperature
        found = cells["noise_terms"][c]
        parts = {
            "ktc1": 2 * kt * (cells["c3"][c] + dac_total) / ci1 ** 2,
            "ota1": found["int1_v2"],
            "clamp1": (cells["island_f"] / ci1) ** 2 * cells["clamp1_v2"],
        }
        noise1[c] = sum(parts.values())
        if "int2_v2" in found:
            island2 = cells["c1"] + cells["c2"][c] + cells["c4"] + cells["island_f"]
            parts.update({
                "ktc2": 2 * kt * (cells["c1"] + cells["c2"][c] + cells["c4"]) / ci2 ** 2,
                "ota2": found["int2_v2"],
                "clamp2": (island2 / ci2) ** 2 * found["clamp2_v2"],
                "x1": k2 ** 2 * found["x1_v2"],
            })
            noise2[c] = sum(parts[k] for k, (integrator, _) in NOISE_TERMS.items() if integrator == "INT2")
            noise12[c] = k2 * found["x1_ci1_v2"]
            if not np.isfinite([noise2[c], noise12[c]]).all():
                raise AssembleError(f"channel {c}: INT2 noise not finite")
        terms[c] = parts
        if not all(np.isfinite([k1, k2, k3, k4, noise1[c]])) or min(k1, k2, k3, k4) <= 0:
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
        "noise1": noise1, "noise2": noise2, "noise12": noise12, "noise_terms": terms,
    }
