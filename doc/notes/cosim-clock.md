# Logic clock in the transistor benches

With the 16 MHz clock made inside Icarus (`always #31.25`), the whole-circuit step run stopped at 52 us with "timestep too small" at a driver node. The log showed the analog solver behind the logic's time at many clock edges, because Icarus had moved past a time point that ngspice then rejected.

An analog pulse source into an ADC bridge fixed the stops but put four breakpoints in every clock period and doubled the run time (30 time points a clock period in quiet time). The clock is now an XSPICE digital oscillator (`d_osc`) at 16 MHz, which drives the logic without analog breakpoints: 702 time points a slot against 1542.

The Icarus shim still reports a "time reversal" when ngspice rejects a time step after the logic has moved on. The benches accept at most 100 of them, each shorter than half a clock period (31.25 ns), and print their count and the longest. A longer or more frequent step back fails the run. The longest seen at tt was 17 ns, at the first slot after the reset release; at later slot boundaries they are about 1 ns.
