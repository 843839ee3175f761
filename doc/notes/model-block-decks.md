# Short block decks of the model

The model's settling and flip-hold decks hold the extracted core with its bias cell, its drivers and a few capacitors, and read charges of a few hundred microvolts on CI. Three things made them read wrong.

With ngspice's KLU solver, a 1 V step on channel A read 0.913 V at tt. With `cshunt=1e-17`, which the whole-circuit benches use, a half-volt step read 0.458 V, and the flip hold's charge term came out +595 uV a frame per V^2 where the same deck without it read -374. The block decks now run with ngspice's own solver and no shunt capacitance (`BLOCK_OPTIONS` in `tools/wholechip.py`). Without the shunt, the flip deck found no operating point at the fast corner until its floating plates were started at VAG.

In mismatch samples at tt the settling deck still read 0.908 of its step, found no operating point, or read a memory of -3e-4. Its amplifier had settled at the operating point with the virtual ground 150 mV below VAG and drifting, a second solution of the deck, so the core integrated with little gain. A `.nodeset` from the OTA deck of the same run did not hold it in every sample. Both decks now start the amplifier's nodes and the bias cell's at the operating point that the OTA deck of the same run found, with `.ic`, and the loop and every capacitor plate at VAG, and the settling deck goes straight to gmin stepping (`noopiter`). Every sample that had failed then read its step within 0.03%. A block deck whose operating point falls back to a transient one is refused. Starting from the initial conditions with no operating point (`uic`) read a quarter of the step at every corner and was given up.

The settling deck first stepped INT1 by +1 V and -1 V. The falling run took the output to 0.5 V, near the rail, and read 0.905 V. It now steps by +0.5 and -0.5 V around VAG.
