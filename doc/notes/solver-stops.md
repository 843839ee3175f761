# Solver stops at logic edges

With the switches working, whole-circuit runs stopped with "timestep too small" (a step of 2.5e-20 s) at slot edges, a different edge for each small change of the deck: 0.19, 2.19, 4.14, 7.19, 18.1, 28.2, 58.1, 60.2 and 102 us in the runs of one afternoon, with Gear or trapezoidal integration, KLU or Sparse, and any maximum step from 5 to 50 ns. ngspice names the first node of its list, so the named node (`vag`, or `xdut.xbias.p1` with the deck reordered) says nothing about the cause.

Two causes were found. First, the logic's output events fell a rounding error away from an analog breakpoint with the d_cosim model's default output delay of 1 ns: moving the delay to 2 ns moved the stop to 189.5 ns, and with 0.7 ns the run went through. The logic's outputs now come 0.7 ns after the clock, a register's clock-to-output.

Second, and behind most stops, the input inverter of every level shifter ran on the 1.2 V logic supply with thick-oxide devices. In the middle of a logic edge both of its devices were off, its output floated above the supply (1.23 V was saved at the last point of a stopped run), and Newton's method found no solution at any step. A dump of every node at the last accepted point of a stopped run showed the shifters of the edge in progress at 0.56 V of input. The input inverters of `level_up` and the output inverter of `level_down` are now thin-oxide devices, as in the logic that they face, and the run that had stopped at 4.19 us ran through.

Every node also carries 10 aF (`cshunt`), which cleared one more stop at a driver's late edge. The benches keep one retry with trapezoidal integration and print the attempt count, which a first-attempt run leaves at 1.

In the CI run of commit 06e8c17 the INT1 half still stopped, at `reltol=3e-4`: at 17.06 us in mismatch sample 2 (ramp and both passes), and at 30.06, 36.06, 56.06, 66.06, 87.06 and 89.06 us in passes at tt, slow and fast, each time at the edge of clock 14 or 30 of a slot, where INT2's clamp and the slot signals fall, and ngspice named an early-tap output of a driver (`k2eb`, `seb_a`, `seb_b`, `seb_c`, `hb_slot_d`). The retry on a 13 ns step grid carried most of them through; the fast corner's positive pass and sample 2's positive pass stopped in both attempts, which leaves `cal_sign` and `cal_sign_mismatch` without a figure there. The cause is not found; the whole-circuit step runs at `reltol=1e-3` ran through at tt and fast on their first attempt.
