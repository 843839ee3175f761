"""Channel model as the plant of the co-simulated search"""

import numpy as np

from model.channel import CHANNELS, Blume, Params


class Plant:
    """Answers the logic's comparator from the model's V1, with the comparator's own errors."""

    def __init__(self, params, seed):
        self.params = Params.from_dict(params)
        missing = [c for c in CHANNELS if c not in self.params.noise1]
        if missing:
            raise ValueError(f"the plant's parameters give no INT1 noise for channel {', '.join(missing)}")
        self.model = Blume(self.params)
        self.random = np.random.default_rng(seed)
        self.sampled = {}
        self.last_move = 0.0
        self.moves = []

    def start(self):
        pass

    def p1(self, channel, code, cal, reset):
        c = CHANNELS[channel]
        self.model.slot(c, 0.0, code, bool(cal), bool(reset))
        # Draw INT1's own noise into V1, each channel from its own loading
        if cal and not reset:
            self.model.v1[c] += np.sqrt(self.params.noise1[c]) * self.random.standard_normal()

    def auto_zero(self, channel):
        self.sampled[channel] = self.model.v1[CHANNELS[channel]]

    def decide(self, channel):
        """1 when V1 rose since its auto-zero sample, read with offset, carry-over and noise."""
        if channel not in self.sampled:
            raise RuntimeError(f"channel {CHANNELS[channel]} decided with no auto-zero sample")
        move = self.model.v1[CHANNELS[channel]] - self.sampled.pop(channel)
        p = self.params
        error = p.comparator_offset + p.comparator_carry * self.last_move + \
            p.comparator_noise * self.random.standard_normal()
        self.last_move = move
        self.moves.append(move)
        return int(move + error > 0)
