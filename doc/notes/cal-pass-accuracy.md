# Accuracy of the calibration pass

A step of channel A's trim is 127 aC a frame on its 4 pF capacitor, 32 uV of V1. With `reltol=1e-3` and `xtrtol=7`, the calibration pass read channel C with the same code of zero as +0.80 steps in its ramp and +1.31 steps in a pass, and read channel A's DAC step 13% low, so four of eight reads left residuals outside 0.25 to 1.25 steps. A ramp repeated with trapezoidal integration read channel A's step 37% low and one-time steps of up to 474 uV that a Gear run did not show.

At `reltol=1e-4` the same ramp and passes agreed: the predicted and measured left residuals were within 0.02 step on channels B, C and D and within 0.13 step on A, and the DAC steps were within 3% of nominal. At that tolerance the operating point of the INT1 half failed at the fast corner (gmin and source stepping both failed), and at `reltol=3e-4` it converged. The calibration bench runs at `reltol=3e-4` with Gear integration and ngspice's truncation tolerance for XSPICE decks (trtol=1).

The loose reads above came with `xtrtol=7`. With ngspice's own truncation tolerance for XSPICE decks (trtol=1), a calibration pass at `reltol=1e-3` at tt read each channel's residual within 0.1 step and its DAC step within 1.5% of the CI run at `reltol=3e-4` (commit 06e8c17), at tt and in mismatch sample 2, and at tt every left residual within 0.10 step of its prediction, against 0.04 step at `reltol=3e-4`. It took a third fewer time points. The bench now runs at `reltol=1e-3`.
