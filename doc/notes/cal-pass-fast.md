# Calibration pass at the fast corner

At the fast corner the `cal_pass` bench read channel A up where it expected a left residual of -0.78 steps. Channel A's residual before trim was -8.8 steps, so the bench set a trim of +8 steps. The bench converts V1's two-frame ramp into steps with the nominal k3, and predicts the left residual from the nominal DAC step. A DAC step that differs from k3 x 1 mV by about 10% at that corner moves the left residual by 0.8 steps and flips its sign. At tt and slow, where the trims were at most 3 steps, all eight decisions were right.

The fix that comes next is in the bench: it will measure the DAC's own step in the ramp run (a second trim word after the first ramp) and refer the residual to it. This is attempt 1 of the row at the fast corner.
