"""Blume channel model

The four channels share two integrators and are advanced frame by frame as charge balances on
X1 and X2, in the order of their slots (A, B, C, D). Voltages are taken relative to VAG, and a
channel's charges are in volts on its integrating capacitor CI.

Frame alignment: y[n] is VO at the end of P2 in frame n and x[n] is the input that C1 samples in
P1 of the same frame. With this indexing the loop realises z H(z), one frame ahead of the
specification's H(z) and of the same magnitude.
"""

import math
from dataclasses import dataclass, field

import numpy as np

CHANNELS = "abcd"
# The capacitors sit in a 2 x 2 array with A/C and B/D on the diagonals
BESIDE = {"a": "bd", "b": "ac", "c": "bd", "d": "ac"}
FRAME_S = 8e-6
STEP_V = 1e-3
BOLTZMANN = 1.380649e-23
# Noise terms a frame: the integrator whose CI carries each, and what it is. The covariance
# belongs to both, through 2 Re(gain1 gain2*).
NOISE_TERMS = {
    "ktc1": ("INT1", "kT/C of C3 and the DAC, sampled and transferred"),
    "ota1": ("INT1", "OTA1 and its switches across CI, integrating"),
    "clamp1": ("INT1", "OTA1's clamp sample on X1's island"),
    "ktc2": ("INT2", "kT/C of C1, C2 and C4"),
    "ota2": ("INT2", "OTA2 and its switches across CI, integrating"),
    "clamp2": ("INT2", "OTA2's clamp sample on X2's island"),
    "x1": ("INT2", "X1's noise that C2 samples with V1"),
    "x1_ci1": ("both", "covariance of X1's noise and what CI1 keeps"),
}


@dataclass
class Channel:
    k1: float
    k2: float
    k3: float
    k4: float
    load1: float          # X1's capacitance while INT1 integrates, over CI: 1 + k3 + DAC + wiring
    load2: float          # X2's: 1 + k1 + k2 + k4 + wiring
    q1_normal: float      # INT1's residual charge a frame in normal operation
    q1_cal: float         # the same in calibration
    q2: float             # INT2's residual charge a frame
    dac_pos: list         # V1's change a frame for the half unit and bits 1, 2, 4, 8, positive code
    dac_neg: list         # the same for a negative code
    charge_square: float = 0.0   # INT1's charge a frame per V^2 of the VO that C3 held


@dataclass
class Params:
    channels: dict
    error_poly: list      # OTA input error against its output, lowest order first
    settle1: float        # share of a step that INT1 has not settled at the end of its phase
    settle2: float
    memory1: float        # share of the previous channel's output carried across the clamp
    memory2: float
    coupling: float       # plate coupling between side-by-side channels, over CI
    comparator_offset: float
    comparator_noise: float
    comparator_carry: float
    noise1: dict = field(default_factory=dict)   # INT1 and INT2 state noise a frame, V^2
    noise2: dict = field(default_factory=dict)
    noise12: dict = field(default_factory=dict)  # their covariance a frame, V^2
    noise_terms: dict = field(default_factory=dict)  # the parts of noise1 and noise2 by source

    @classmethod
    def from_dict(cls, data):
        data = dict(data)
        data["channels"] = {c: Channel(**values) for c, values in data["channels"].items()}
        return cls(**data)


def trim(channel, code):
    """V1's change a frame that a 6-bit code {sign, half, b8, b4, b2, b1} adds."""
    if not 0 <= code < 64:
        raise ValueError(f"trim code out of range: {code}")
    steps = channel.dac_neg if code & 0x20 else channel.dac_pos
    bits = [(code >> 4) & 1, code & 1, (code >> 1) & 1, (code >> 2) & 1, (code >> 3) & 1]
    return sum(bit * step for bit, step in zip(bits, steps))


class Blume:
    """State of both integrators for every channel, advanced one slot at a time."""

    def __init__(self, params):
        self.params = params
        self.v1 = dict.fromkeys(CHANNELS, 0.0)
        self.vo = dict.fromkeys(CHANNELS, 0.0)
        self.x1 = dict.fromkeys(CHANNELS, 0.0)
        self.x2 = dict.fromkeys(CHANNELS, 0.0)
        self.moved1 = dict.fromkeys(CHANNELS, 0.0)
        self.moved2 = dict.fromkeys(CHANNELS, 0.0)
        self.last_v1 = 0.0
        self.last_vo = 0.0
        offset = params.error_poly[0]
        self.error = np.polynomial.Polynomial(params.error_poly) - offset

    def virtual_ground(self, output):
        """X less VAG for an amplifier output, offset removed by the clamp."""
        return -float(self.error(output))

    def settle(self, load, previous_x, rhs, previous, share):
        """Solve out = rhs + load x(out) - x[n-1] and leave the unsettled share of the step."""
        out = rhs
        for _ in range(4):
            out = rhs + load * self.virtual_ground(out) - previous_x
        return previous + (1 - share) * (out - previous)

    def slot(self, c, x=0.0, code=0, cal=False, reset=False):
        """P1 then P2 of channel c's slot in one frame."""
        p = self.params
        ch = p.channels[c]
        if reset:
            self.v1[c] = self.vo[c] = self.x1[c] = self.x2[c] = 0.0
            self.moved1[c] = self.moved2[c] = 0.0
            self.last_v1 = self.last_vo = 0.0
            return 0.0

        # INT1 in P1: C3's hold flips onto X1 with the trim and the residual charge
        held = 0.0 if cal else self.vo[c]
        residual = ch.q1_cal if cal else ch.q1_normal
        # A plate beside this channel's that moved since its last slot couples charge onto it
        neighbour = p.coupling * sum(self.moved1[other] for other in BESIDE[c])
        rhs = self.v1[c] - ch.k3 * held + ch.charge_square * held ** 2 + trim(ch, code) + residual + \
            p.memory1 * self.last_v1 + neighbour
        v1 = self.settle(ch.load1, self.x1[c], rhs, self.v1[c], p.settle1)
        self.x1[c] = self.virtual_ground(v1)
        self.moved1[c] = v1 - self.v1[c]
        self.last_v1 = v1
        self.v1[c] = v1

        # INT2 in P2: C1, C2 and C4 transfer, C4 damps with VO; in calibration all sample VAG
        if cal:
            rhs = self.vo[c] + ch.q2
            load = ch.load2
        else:
            neighbour = p.coupling * sum(self.moved2[other] for other in BESIDE[c])
            rhs = (self.vo[c] + ch.k1 * x + ch.k2 * v1 + ch.q2 + p.memory2 * self.last_vo
                   + neighbour) / (1 + ch.k4)
            load = ch.load2 / (1 + ch.k4)
        vo = self.settle(load, self.x2[c] / (1 + (0 if cal else ch.k4)), rhs, self.vo[c], p.settle2)
        self.x2[c] = self.virtual_ground(vo)
        self.moved2[c] = vo - self.vo[c]
        self.last_vo = vo
        self.vo[c] = vo
        return vo

    def run(self, inputs, codes, frames):
        """Outputs of every channel for frames of normal operation; inputs maps a channel to a sequence."""
        outputs = {c: np.zeros(frames) for c in CHANNELS}
        for n in range(frames):
            for c in CHANNELS:
                x = inputs[c][n] if c in inputs else 0.0
                outputs[c][n] = self.slot(c, x, codes[c])
        return outputs


def settled_offsets(params, codes, frames=800):
    """Each channel's output offset in normal operation with the given codes, settled."""
    model = Blume(params)
    outputs = model.run({}, codes, frames)
    result = {}
    for c in CHANNELS:
        tail = outputs[c][-50:]
        if np.ptp(tail) > 1e-6:
            raise ValueError(f"channel {c}: the output offset has not settled in {frames} frames")
        result[c] = float(tail[-1])
    return result


def transfer(ch, frequency):
    """Complex gains from a charge a frame into INT1 and into INT2 to the output."""
    z1 = np.exp(-2j * math.pi * frequency * FRAME_S)
    denominator = ((1 + ch.k4) - z1) * (1 - z1) + ch.k2 * ch.k3 * z1
    return ch.k2 / denominator, (1 - z1) / denominator


def loop_gains(ch, frequency):
    """Gains from a charge a frame into INT1 and into INT2 to the output, at a frequency."""
    gain1, gain2 = transfer(ch, frequency)
    return abs(gain1), abs(gain2)


def density_parts(params, c, frequency):
    """Each term's share of the squared output density at a frequency, (V/rtHz)^2.

    INT1's terms pass through gain1, INT2's through gain2, and the covariance of the two
    integrators' charges through 2 Re(gain1 gain2*).
    """
    ch = params.channels[c]
    gain1, gain2 = transfer(ch, frequency)
    weight = {"INT1": abs(gain1) ** 2, "INT2": abs(gain2) ** 2}
    parts = {}
    for name, variance in params.noise_terms.get(c, {}).items():
        parts[name] = 2 * FRAME_S * variance * weight[NOISE_TERMS[name][0]]
    parts["x1_ci1"] = 2 * FRAME_S * 2 * (gain1 * np.conj(gain2)).real * params.noise12.get(c, 0.0)
    return parts


def noise_density(params, c, frequency):
    """One-sided output noise density, V/rtHz, on the demultiplexed 125 kHz sample sequence."""
    ch = params.channels[c]
    gain1, gain2 = transfer(ch, frequency)
    variance = params.noise1[c] * abs(gain1) ** 2 + params.noise2[c] * abs(gain2) ** 2 + \
        2 * (gain1 * np.conj(gain2)).real * params.noise12.get(c, 0.0)
    if not variance > 0:
        raise ValueError(f"channel {c}: output noise variance {variance:g} is not positive")
    return math.sqrt(2 * FRAME_S * variance)
