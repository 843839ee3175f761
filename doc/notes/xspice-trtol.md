# Truncation tolerance with XSPICE devices

Every whole-circuit log said "Reducing trtol to 1 for xspice 'A' devices". With any XSPICE device in a deck, ngspice cuts the transient truncation tolerance from SPICE's usual 7 to 1, and a `.options trtol` line does not change it, which is why loosening trtol changed no time point in the first cut. The control variable `xtrtol` overrides it.

The whole-circuit benches set `xtrtol=7` in the run folder's `.spiceinit`. In 24.5 us of the supply-current bench at tt this halved the time points in the six clock periods that hold edges, from about 110 to about 50 a period and slot, and cut the cost from 8.1 to 5.9 s of CPU per simulated microsecond (one run each, on a loaded machine).
