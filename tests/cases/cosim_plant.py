"""Ideal channel plants for the co-simulation's tests

A code with its sign bit set lowers V1, as a rising ramp needs.
"""


def trim_steps(code):
    magnitude = (code & 0xF) + 0.5 * (code >> 4 & 1)
    return -magnitude if code >> 5 & 1 else magnitude


class IdealPlant:
    def __init__(self, residuals, fail_in=None):
        if len(residuals) != 4:
            raise ValueError("one residual per channel a..d")
        self.residuals = [float(r) for r in residuals]
        self.fail_in = fail_in          # name of a call that raises, for the error tests
        self.v1 = [0.0] * 4
        self.zero = [None] * 4
        self.calls = []

    def _maybe_fail(self, name):
        if self.fail_in == name:
            raise RuntimeError(f"planted failure in {name}")

    def start(self):
        self._maybe_fail("start")
        self.v1 = [0.0] * 4
        self.zero = [None] * 4

    def p1(self, channel, code, cal, reset):
        self._maybe_fail("p1")
        if reset:
            self.v1[channel] = 0.0
        elif cal:
            self.v1[channel] += self.residuals[channel] + trim_steps(code)

    def auto_zero(self, channel):
        self._maybe_fail("auto_zero")
        self.zero[channel] = self.v1[channel]

    def decide(self, channel):
        self._maybe_fail("decide")
        if self.zero[channel] is None:
            raise RuntimeError(f"decision of channel {channel} before its auto-zero sample")
        return 1 if self.v1[channel] > self.zero[channel] else 0


class ExitingPlant:
    """Ends the simulator in start(), optionally after writing text over the results file"""

    def __init__(self, garbage=None):
        self.garbage = garbage

    def start(self):
        import os
        if self.garbage is not None:
            with open(os.environ["BLUME_COSIM_OUT"], "w") as f:
                f.write(self.garbage)
        os._exit(0)


class UnknownCmpPlant(IdealPlant):
    """Drives cmp to X between the runner's answer and the logic's read of it, once"""

    def decide(self, channel):
        answer = super().decide(channel)
        import cocotb
        from cocotb.triggers import Timer

        async def spoil():
            await Timer(150, unit="ns")     # after the answer's edge, before the read's edge
            cocotb.top.cmp.value = "X"

        cocotb.start_soon(spoil())
        return answer
