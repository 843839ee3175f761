# Truncation tolerance with XSPICE devices

Every whole-circuit log says "Reducing trtol to 1 for xspice 'A' devices". With any XSPICE device in a deck, ngspice cuts the transient truncation tolerance from SPICE's usual 7 to 1, and a `.options trtol` line does not change it, which is why loosening trtol changed no time point in the first cut. The control variable `xtrtol` overrides it.

With `xtrtol=7` the supply-current bench at tt took half the time points in the six clock periods that hold edges (about 50 instead of 110 a period and slot) and 5.9 instead of 8.1 s of CPU a simulated microsecond. It was given up. The step bench's gain error at the fast corner rose from about 0.1 dB to 0.64 dB on every channel, the calibration ramp's residuals moved by up to 0.4 step with the tolerance, and runs stopped with "timestep too small" at the drivers' late edges. Two runs that had stopped at 73.1 and 81.1 us ran through with the tolerance back at 1. The whole-circuit benches keep ngspice's setting.
