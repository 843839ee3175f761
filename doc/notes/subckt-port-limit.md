# Subcircuits with more than 100 ports

The first switch control cell carried every control of the chip, 101 ports in all. ngspice took its last ports for parameters and made a node named `{vdd}` inside it, so every level shifter and driver sat on a dead supply, both outputs of each shifter read 0 V and no switch of the chip ever moved. The supply-current bench still reported a plausible 0.41 mA, because the amplifiers and the bias draw almost all of it.

The control cell now drives the switches only (79 ports). The comparator's and the trim bus's level shifters sit in the top level and in `trim_bus`. When you add ports to a cell, keep it under 100, and check that a control edge reaches the switches (for example `v(xdut.p2e_a)` in the step bench).
