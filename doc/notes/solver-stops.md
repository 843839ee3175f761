# Solver stops at logic edges

With the switches working, whole-circuit runs stopped with "timestep too small" at slot edges, a different edge for each small change of the deck, with Gear or trapezoidal integration, KLU or Sparse, and any maximum step from 5 to 50 ns. ngspice names the first node of its list that failed to converge, so the named node (`vag`, `k2eb`, `seb_b`) says little about the cause.

Three causes were found, and each was mended.

1. The input inverter of every level shifter ran on the 1.2 V logic supply with thick-oxide devices. In the middle of a logic edge both of its devices were off, its output floated above the supply, and Newton's method found no solution at any step. The input inverters of `level_up` and the output inverter of `level_down` are now thin-oxide devices, as in the logic that they face.
2. Every node carries 10 aF (`cshunt`), which cleared a stop at a driver's late edge.
3. The stop always fell exactly at a logic output event. d_cosim has two ways to issue the logic's outputs after a clock edge. When the solver's step ends less than the model's `delay` after the edge, it issues them at once with the rest of the delay. Otherwise it cuts the step back to just after the edge and issues them from there. The runs point to the first way. A run of the INT1 half at the fast corner, the ramp of `cal_pass`, stopped at an output event within 5 us with a delay of 1.5, 5, 10 or 21.3 ns (21.3 ns is longer than any step, so every output takes the first way), and ran through 6 us with 0.1 or 0.3 ns. With the 0.7 ns used before, steps that ended within 0.7 ns of an edge were rare, so the stops were rare: in the CI run of commit 06e8c17, 11 of the 31 calibration-pass attempts stopped between 17 and 93 us, each 0.7 ns after a clock edge. The logic's outputs now come 0.1 ns after the clock.

The benches keep one retry on a 13 ns grid of maximum steps and print the attempt count, which a first-attempt run leaves at 1.
