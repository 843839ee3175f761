# Transient convergence of the whole circuit

The switched-capacitor nodes that hold charge have no DC path, so the operating point failed and every node came out as NaN. The benches set `rshunt=1e12`, which is a 4 s time constant against a 4 pF capacitor.

At `reltol=1e-4` with 50 ns maximum steps, the regenerative nodes of the level shifters stopped runs with "timestep too small" at switching edges. At `reltol=1e-3` alone, two runs stopped at the reset release with trouble on the analog-ground node. The whole-circuit benches now use Gear integration, KLU, `reltol=1e-3`, `gmin=1e-11` and `itl4=100`, with which every run reached its end.

At the fast corner the operating point of the whole circuit failed outright, because the logic's outputs are low at time zero, which leaves every switch open and both amplifiers open loop. The whole-circuit benches now start with `uic` from the board references' levels, and the reset frames (at least two) clear the start. The logic also clamps both amplifiers while it is in reset. The settling bench, which has no logic, starts with both clamps closed and runs at `reltol=1e-3` with a 5 ns step limit.
