# The INT1 half against the whole circuit

CI's `cal_pass` runs the INT1 half: INT2 and the cross branches are left out, and OUT is held at VAG by 10 kohm (`benches/chip_int1.inc`). The review of the changed plan (finding 23) asked for one calibration pass of the whole circuit beside it. `make whole_pass` runs the same bench with `--whole` (`benches/whole_pass.toml`, tt only, outside CI).

The run was made on the work tree of d69c697 with the extracted core, at tt, and is set beside the `cal_pass` of CI's run on d69c697 at tt. Residuals and left residuals are in steps.

| Figure | INT1 half (CI) | Whole circuit | Difference |
|---|---|---|---|
| residual A / B / C / D | -8.671 / -4.851 / -1.887 / -0.966 | -8.712 / -4.856 / -1.892 / -0.967 | -0.041 / -0.006 / -0.006 / -0.001 |
| left, positive pass, A / B / C / D | 0.823 / 0.642 / 0.612 / 0.537 | 0.782 / 0.635 / 0.611 / 0.535 | -0.042 / -0.007 / -0.001 / -0.003 |
| left, negative pass, A / B / C / D | -0.676 / -0.853 / -0.886 / -0.962 | -0.719 / -0.863 / -0.886 / -0.963 | -0.043 / -0.010 / -0.001 / -0.001 |
| decisions right | 8 | 8 | |
| largest one-time step | 10.91 uV | 11.23 uV | 0.32 uV |

Channel A moves by 0.04 step (1.3 uV a frame), the others by 0.01 step or less, against the 0.5 step of margin that each pass leaves to the edges of its window. The INT1 half stands for the whole circuit in calibration. The whole circuit took 783 s of analysis for a 96 us pass on a lightly loaded machine.
