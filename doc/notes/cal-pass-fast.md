# Calibration pass at the fast corner

At the fast corner the first `cal_pass` bench read channel A up where it had predicted a left residual of -0.78 steps, and this note first put the miss down to a DAC step about 10% off nominal. That explanation was wrong. In the kit only the MIM area capacitance moves with the corner, so the DAC step against C3 moves by under 1%, and a rerun with V1 saved showed the DAC step within 1% (1.5 trim steps moved channel A's slope by 1.52 steps).

The cause was in the bench's reading of the residual. The first frame after each auto-zero frame carried a one-time step of about -110 uV on every channel, and the two-frame ramp averaged it in, so channel A read -8.78 steps where V1's steady slope gave -6.92. The left residuals were in truth +2.60 and +1.08 steps on A, +1.51 and 0.00 on B, +1.37 and -0.13 on C and +0.98 and -0.52 on D, so no read of the second pass tested a negative one-step residual, and the comparator's answer on A was right.

The bench now reads each residual and the DAC's own step from V1's steady slope, leaving out the frame after the auto-zero frame, and judges every read against V1's own change from the auto-zero instant to the decision in the same run. A read whose measured left residual is outside 0.25 to 1.25 steps fails the bench.
