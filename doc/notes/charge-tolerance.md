# Charge tolerance and the cost of the transistor benches

The CI budget of 240 CPU minutes is missed, and most of the time points of every whole-circuit run fall at the switch edges. These runs looked for a solver setting that cuts the points without moving the figures. Each is the calibration ramp of `cal_pass` (INT1 half, 56 us, tt) on the circuit of commit c06330f, one run each, four runs at once on 8 cores, its residuals read with the bench's own code.

| Setting | Newton iterations | Time points (rejected) | Residual A, B, C, D (steps) | DAC step A (uV a frame) |
|---|---|---|---|---|
| `chgtol=1e-15` | 184510 | 41872 (16228) | -3.141, -1.750, -0.727, -0.315 | 31.56 |
| ngspice's `chgtol=1e-14`, as the benches run | 120741 | 25108 (9987) | -3.123, -1.731, -0.714, -0.306 | 31.54 |
| `chgtol=3e-14` | 96152 | 18981 (6783) | -3.285, -1.809, -0.748, -0.329 | 31.56 |
| `chgtol=1e-13` | 75074 | 13495 (4558) | -3.546, -2.048, -0.930, -0.490 | 31.56 |
| `xtrtol=2` | 108478 | 20208 (7719) | -3.308, -1.696, -0.772, -0.339 | 31.58 |
| logic edges of 4 ns in place of 2 ns | stopped by hand at 54 us, 480 s after its start, when the run as it stands had ended after 325 s | | | |

A 12 us ramp with `abstol=1e-11` took 22357 iterations against 22438.

The charge tolerance is the floor of ngspice's truncation-error test for small charges, so it sets how finely the switches' channel charge is followed through each edge, and that charge is what the calibration measures. At the default, the residuals are within 0.02 step of a run at a tenth of it. Every setting that saves a fifth or more of the iterations moved channel A's residual by 0.16 to 0.42 step (5 to 13 uV of V1 a frame, 20 to 53 aC). With `chgtol=1e-13` the rising step run at tt stopped twice with "timestep too small", and the calibration pass at the fast corner read residuals 0.15 to 0.26 step away from the CI run on 86fd983 and left residuals of +0.55 and -0.94 step on channel A. The benches keep the default.

Where the points go: in the ramp at tt, six clock periods of each slot take 99 to 162 accepted points each and the other 26 take 3 each. Inside an edge period about 60 to 90 points fall in the first 5 ns after the logic edge (bridge, shifter, early driver taps and the switches they drive) and 30 to 55 between 10 and 15 ns, at the late taps' edge.

ngspice's "Total analysis time" is elapsed time, not CPU time. The 12 us ramp read 69.2 s of analysis against 70.1 s of user CPU alone, and 110.5 s against 76.0 s as one of 12 runs at once on 8 cores; 4 and 8 runs at once read 66.8 and 70.7 s. Cost figures taken from `rusage` under load overstate CPU time, and `times` in `.ci/run` is the CPU figure.
