# Simulation cost of the whole-circuit benches

The trials below were run on the whole circuit to bring its cost down; each names the run that made its figures.

The whole circuit has 695 MOS devices, 70 cap_cmim and 9 rppd (the first cut had 770 MOS; the
power-on hold added 9), and its INT1 half 594 MOS. The integrator core's extraction has 104 transistors, one for each finger;
`layout/merge_fingers.py` joins them into the schematic's 47 devices with the same widths, junction
areas and finger counts, and keeps every extracted capacitor.

The table gives ngspice's `rusage all` for 24.5 us of the `idd` bench at tt, one run each, on this
machine with six to ten other runs beside it, so read it to about 20%. Its analysis time is elapsed
time, which overstates CPU time when more runs than cores share the machine
(`doc/notes/charge-tolerance.md`).

| Circuit and settings | Analysis s | s per us | Accepted points | Rejected points |
|---|---|---|---|---|
| first cut, 770 MOS (wall time, no `rusage`) | about 180 | about 7.3 | | |
| shared trim bus, safe power-up state, schematic core, 686 MOS | 198.7 | 8.1 | 9297 | 3720 |
| the same with `xtrtol=7` (given up, see `doc/notes/xspice-trtol.md`) | 143.9 | 5.9 | 4292 | 1643 |
| extracted core with merged fingers, thin-oxide shifter inputs, `xtrtol=7` | 122.2 | 5.0 | 5007 | 1660 |

Each slot holds six clock periods with switch edges, and about 50 (with `xtrtol=7`) to 110 (without)
of a slot's time points fall in each of them; the other 26 clock periods take about 3 each. The
target of 4 s of CPU a simulated microsecond is not met: the truncation tolerance that would have
halved the time points moved the step's gain by 0.5 dB.

In the CI run on d60eaa4 (ngspice's trtol=1 for XSPICE decks, logic outputs 0.1 ns after the
clock, 8 cores with up to 16 runs at once) the `idd` bench at tt took 192.7 s of analysis for its
24.5 us (7.9 s a microsecond, 10313 accepted and 3935 rejected points), each step run at tt about
1010 s for 144 us (7.0 s a microsecond), and the calibration pass at tt 301 s for its 56 us ramp
and 1170 s for each 96 us pass, which shared the machine with 15 other runs.
`cal_pass` at `reltol=1e-3` took about a third fewer time points than at `reltol=3e-4` (25149
against 36494 for the ramp at tt). A step bench of one 1 V step, with the offset taken from the
fit's constant term, was tried to halve the step's cost and given up: channel A's offset settles
over about 26 frames, and in 16 frames its rise was read as the poles (2.6 dB of gain error).

Three more settings were tried on the work tree of d69c697, one run each, and given up. The
`idd` bench at tt took 49836 Newton iterations (155.9 s) as it stands, 48985 with a maximum step
of 60 ns in place of 20 ns, and the same 49836 with Gear of order 3, which ngspice did not use.
Trapezoidal integration took 21% fewer iterations in the step runs at tt and 20% fewer in the
calibration pass at fast, but it moved channel A's gain error from 0.134 to 0.091 dB, its centre
from 999 to 993 Hz and its offset from -10.68 to -11.09 mV, moved the fast ramp's residuals by up
to 0.15 step, and left 114 to 191 logic time reversals in each run, more than the 100 that the
benches accept (Gear: at most 91).

In the CI run on d60eaa4 the blume configuration took 2622 s on 8 cores, `.ci/run` 45 minutes,
and `times` gave 318 CPU minutes for all of `.ci/run`, nearly all of it ngspice (601 minutes and
83 minutes on 06e8c17); on d69c697, 2762 s and 332 CPU minutes. In the CI run on 86fd983 the blume
configuration took 3626 s and `times` gave 437 CPU minutes, with the same Newton iterations in
every run as before (for example 214269 against 215874 in the positive pass at tt). This machine
had become slower: the same `idd` deck took 155.9 s at 16:15 and 253.6 s at 18:25 that day, each
time with no other run beside it; on c06330f it took 187.1 s (49901 iterations) alone at 20:18
on 2026-12-23. In the CI run on 1fcae49 the blume configuration took 3167 s, `.ci/run` 54 minutes,
and `times` gave 386 CPU minutes. Of the whole-circuit runs' 6.27 million Newton iterations,
`cal_pass` took 4.36 million (24 runs), `step` 1.76 million (6 runs) and `idd` 0.15 million (3 runs).
The CI run on 6e40576, whose benches and circuit are those of 1fcae49, gave the same figures in
2984 s for the blume configuration, 51 minutes for `.ci/run` and 362 CPU minutes.

Five more settings were tried on the calibration ramp at tt of c06330f, one run each, and given up
(`doc/notes/charge-tolerance.md`). A charge tolerance of 3e-14 C or 1e-13 C in place of ngspice's
1e-14 C took 20% or 38% fewer Newton iterations, but moved channel A's residual by 0.16 or 0.42
step, where a run at 1e-15 C read within 0.02 step of the default, and at 1e-13 C the rising step
run at tt stopped twice with "timestep too small". `xtrtol=2` took 10% fewer iterations and moved
channel A's residual by 0.19 step; logic edges of 4 ns were slower than those of 2 ns; `abstol=1e-11`
saved 0.4%. Six of the 32 clock periods of a slot hold nearly all points, most of them within 5 ns
of a logic edge and within 5 ns of the late taps' edge; the levers left are fewer devices
switching at an edge and fewer edge instants, both changes of the architecture. The budget of 240 CPU
minutes and the 40 minutes on 8 cores are missed, and `ci-cpu-budget` in `signoff/pending` says so.

## One pass a mismatch sample

The `cal_pass` bench read both polarities on every channel in each of its five mismatch samples,
two pass runs of 96 us a sample. A mismatch sample now runs one pass that leaves +0.75 step on A
and C and -0.75 step on B and D, swapped from one seed to the next, while the three corners keep
both passes. The samples together still read both signs on every channel. `signoff sim -j 3
signoff/blume.toml cal_pass --corner tt --samples 2` on the work tree of a1ad629 read 8 of 8 at tt
and 4 of 4 in each sample, every left residual within 0.02 step of its prediction (0.58 to 0.93
step). A pass takes about 215 000 Newton iterations (845 to 860 s of analysis with three runs on the
machine), so CI drops five of its 24 whole-circuit pass and step runs, about 1.07 million of the 7.76
million iterations that the benches' runs took in CI on bb21f7b (14%).
