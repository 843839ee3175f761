# Level shifters without a supply in the whole circuit

The rewritten settling bench saw no step at all: V1 and VO stayed at the clamp level through every phase. At the operating point and throughout the run, both outputs of every level shifter and every driver output in `controls` sat at 0 V, so every switch of the chip stayed open whatever the control bus did.

The cause is in ngspice-45, not in the circuit. When an instance line has more than 100 nodes, ngspice replaces a node whose name equals a parameter by that parameter in braces. The signoff header always defines `.param vdd`, and the `xctl` line in `blume` has 101 nodes, so its supply node became a node named `{vdd}` that nothing drives. The level shifters and drivers inside `controls` have their PMOS sources on that node. A wrapper subcircuit around one `level_up` shows the limit: with 100 ports its output is 3.3 V, and with 101 ports it is 0 V. Removing the parameter or renaming the node passed as the supply brings the output back.

To avoid the trap, keep every subcircuit of the project at 100 ports or fewer, or never pass a node named like a parameter (`vdd`, `vddd`) to an instance with more nodes than that. As a check, a copy of `blume.sp` whose supply port was renamed `vdda` brought every control back (reset open, clamps closed and P1 open at the operating point), and the settling bench then ran as intended. Whole-circuit runs made while the `xctl` line had 101 nodes show no switching, and their CPU cost per microsecond is too low to be trusted.
