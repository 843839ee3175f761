# Solver stops at the logic's output events

With the switches working, whole-circuit runs stopped with "timestep too small" (step 2.5e-20 s) at random slot edges, a different one for each small change of the deck: 0.19, 2.19, 4.14, 7.19, 18.1, 28.2 and 58.1 us in the runs of one afternoon. ngspice names the first node of its list, so the named node (`vag`, or `xdut.xbias.p1` with the deck reordered) says nothing about the cause.

Moving the logic's output delay moved the stop with it: with the d_cosim model's default delay of 1 ns the run stopped at 188.5 ns, with 2 ns at 189.5 ns, and with 0.7 ns it ran through. The output events fell a rounding error away from an analog breakpoint, and the step that ngspice then had to take was smaller than its minimum. The logic's outputs now come 0.7 ns after the clock, a register's clock-to-output.

That cleared the stops at the output events, but a rise run still stopped at 28.2 us, 10 ns after a slot edge, where the drivers' late taps switch. The same deck ran through with the Sparse solver in place of KLU (30% slower), and with trapezoidal integration. The benches keep one retry with trapezoidal integration and print the attempt count.
