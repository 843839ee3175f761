# Offset from the core's gate lines beside out

On the drawn core, calibration mode read channel A's residual at -8.67 steps at tt (CI on d69c697), against -1.49 steps with the schematic core. Every channel took about 1.1 fC a slot. The cause was found by removing groups of extracted capacitors from the core's netlist and running the `cal_pass` ramp at tt each time (work tree of d69c697, one run each):

| Extracted netlist | Residual A / B / C / D (steps) |
|---|---|
| as extracted | -8.67 / -4.85 / -1.89 / -0.97 (CI) |
| junction areas removed from the devices | -8.59 / -4.80 / -1.87 / -0.96 |
| every capacitor between two signal nets removed | -2.70 / -1.45 / -0.51 / -0.25 |
| capacitors touching x removed | -8.63 / -4.61 / -1.72 / -0.94 |
| capacitors between OTA nodes removed | -8.74 / -4.91 / -1.91 / -0.98 |
| capacitors touching out removed | -1.87 / -1.29 / -0.49 / -0.16 |
| schematic core, 117 fF added on x | -1.72 / -0.88 / -0.30 / -0.13 |

The charge came from out. Each late switch ran its gate stubs beside its out stub, and so did the clamp: each late or clamp gate line coupled 5.7 fF to out, its complement 3.0 fF. Out is open loop from a channel's early edge until the clamp closes, so each of those edges moved about 9 fC on out, and the share that reached a bottom plate before its switch had opened stayed in the channel. Each bottom plate also coupled 8.6 fF to out.

Fix: `layout/integrator.py` puts vss guard stubs around out in the late switches (gate, vss, bottom plate, vss, out) and in the clamp (gate, vss, out, vss, x). The gate lines now couple 0.19 to 0.28 fF to out and the bottom plates 0.8 fF. DRC, LVS and `core_settle` pass (0.330 / 0.430 / 0.252 us). The `cal_pass` ramp at tt then read -3.12 / -1.73 / -0.71 / -0.31 steps (work tree, one run).

In CI on a clean clone of 86fd983, the normal-mode offset at zero trim (step bench) and the calibration-mode residual (`cal_pass` ramp) of channel A read -2.36 mV and -3.12 steps at tt (before: -10.68 mV and -8.67 steps), +0.84 mV and +0.12 steps at slow, and -6.71 mV and -7.79 steps at fast (before: -15.94 mV, outside the +/-15 mV trim range, and -13.98 steps). The worst gain error over the three corners was 0.120 dB (0.136 dB in CI on d60eaa4).
