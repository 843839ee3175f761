# Blume

Blume is a four-channel, time-multiplexed switched-capacitor bandpass biquad for the analog front
end of a mixed-signal microcontroller, on IHP SG13G2 with sg13_hv devices (3.0 to 3.6 V, -40 to
85 C). One pair of class-AB amplifiers serves all four channels. Each channel keeps its state on its
own pair of 4 pF integrating capacitors, and correlated double sampling (CDS) clamps each amplifier
between channels, which removes the amplifier's offset, its 1/f noise and the charge that the
previous channel left on it. On leaving reset the part trims the residual output offset of each
channel with a 5-bit sign-magnitude charge-injection DAC.

The channels are centred at 1, 1.5, 3.5 and 6 kHz, each with 1.5 kHz of bandwidth and 0 dB of
centre gain, at a frame rate of 125 kHz (8 us frames of four 2 us slots, from a 16 MHz clock).

```
 VIN_A..D ─► input mux + C1 (k1) ─────────────────────────────┐
 VAG (cal) ┘                                                  ▼
      ┌─► C3A..D flip hold (-k3) ─► X1 ─ INT1 ─ V1 ─► C2A..D (k2) ─► X2 ─ INT2 ─┬─ VO ─► OUT (500 ohm, 4 pF)
      │   trim DAC A..D, one bus ─┘                          C4 (k4) damping ──┘
      └────────────────────────────────────────────────────────────────────────── VO
 V1 ─► sense gates ─► auto-zero pairs ─► two-stage preamp ─► StrongARM latch ─► level down ─► logic
 logic (SystemVerilog, 1.2 V) ─► level shifters ─► 3.3 V drivers ─► switches
 bias (constant-gm, rppd) ─► both OTAs and the comparator
```

The integrator core (one OTA, the four integrating capacitors and their switches) is drawn by
`layout/integrator.py` and simulated from its extraction in both integrators of the whole circuit;
everything else is simulated from its schematic with estimated wire loads.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its OSDI and d_cosim support,
Icarus Verilog, KLayout, Magic, Netgen and the `signoff` command, which this project needs for its
sign-off. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. On a fresh machine
two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds the logic and the integrator layout, runs the whole-circuit step response at tt (about 25 minutes on two cores), prints its figures and writes `build/step_tt.png`, whatever rows are still open |
| `make test` | runs the tests of the measurement code and the layout scripts |

Other targets: `make signoff` runs both configurations whole, `make layout` draws and extracts the
integrator core, `make layout_png` redraws `doc/integrator_layout.png`, `make gmid` sweeps the kit's
gm/ID tables, `make comparator` runs the comparator's bench with its mismatch samples, `make
crossings` runs each block's shortest bench at the crossings of the corner ranges
(`doc/crossings.md`) and `make whole_pass` runs the calibration pass on the whole circuit at tt
(`doc/notes/int1-half-check.md`). `bash .ci/run` is what CI runs.

## Results

Figures on the schematic with estimated wire loads and the integrator core from its extraction,
unless said otherwise. Corners: tt is 3.3 V and 27 C; slow is ss, 3.0 V, -40 C with worst-case
passives; fast is ff, 3.6 V, 85 C with best-case passives. Only a last line of `SIGNOFF PASS` from
`signoff run` is a sign-off; what is missed or not built stands in `signoff/pending`.

The runs behind the figures: `CI` is `signoff run` inside `.ci/run` on a clean clone of commit
1fcae49 with an empty HOME (SIGNOFF OPEN, every open item in `signoff/pending`), whose every
transistor figure equals that of the CI run on 86fd983; `crossings` is `make crossings` on the
work tree before 86fd983's guards around out (`doc/crossings.md`).

| Row | Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|---|
| function_typ | worst gain error at the nominal centre | 0.5 dB (tt) | 0.078 dB | | | CI |
| function | the same at every corner | 1.0 dB | 0.078 dB | 0.089 dB | 0.120 dB | CI |
| step_centre (own) | worst fitted centre error | 3 % | 0.58 % | 0.81 % | 0.58 % | CI |
| step_bandwidth (own) | worst fitted bandwidth error | 10 % | 0.40 % | 0.30 % | 0.72 % | CI |
| settle_int1 | INT1 to 0.1 % of a 1 V step | 1 us | 0.240 us | 0.327 us | 0.195 us | CI |
| settle_int2 | INT2 to 0.1 % of a 1 V step | 1 us | 0.304 us | 0.397 us | 0.234 us | CI |
| memory_int1 (own) | channel A carried into B, INT1 | -91 dB | -104.1 dB | -103.3 dB | -104.9 dB | CI |
| memory_int2 (own) | channel A carried into B, INT2 | -85 dB | -107.0 dB | -106.1 dB | -107.9 dB | CI |
| core_settle | extracted core alone, 0.1 % of 1 V | 1 us | 0.330 us | 0.430 us | 0.252 us | CI (integrator) |
| cal_sign | right sign of a one-step residual, both polarities | 1 | 1 (8 of 8) | 1 (8 of 8) | 1 (8 of 8) | CI |
| cal_sign_mismatch | the same, 5 samples at tt | 1 | 1 in every sample | | | CI |
| comparator_reads (own) | right reads of 12 | 12 | 12 | 12 | 12 | CI |
| comparator_reads_mismatch (own) | the same, 10 samples at tt | 12 | 12 in every sample | | | CI |
| stability | worst phase margin | 60 deg | 69.9 deg | 68.3 deg | 69.5 deg | CI |
| startup | bias within 2 % after a 1 us ramp (1 ms: 0) | 20 us | 0.50 us | 0.54 us | 0.50 us | CI |
| supply_current | average at 3.3 V, 27 C, each process corner | 1.2 mA | 0.468 mA | 0.414 mA | 0.538 mA | CI |
| powerup (own) | reset and clamp taps safe with the 1.2 V supply late, then failed (1 us and 1 ms ramps) | 2.7 V | 3.3 V | 3.0 V | 3.6 V | CI |
| logic_reset | output bits unknown at a clock edge with reset released, after reset at power-up, in calibration and in normal operation (Icarus) | 0 | 0 | | | CI |

Every whole-circuit run of that CI run started and finished on its first attempt. The
calibration pass read all 64 decisions right (three corners and five samples, both polarities),
with left residuals between 0.53 and 0.97 step and one-time steps after the auto-zero and
decision frames of at most 13.4 uV. The comparator's offset referred to V1 was 10.4 uV at tt.

Each channel's output offset in normal operation at zero trim (the step bench) beside the
residual that calibration mode reads (the `cal_pass` ramp), both from CI:

| Channel | tt: normal | tt: calibration | slow: normal | slow: calibration | fast: normal | fast: calibration |
|---|---|---|---|---|---|---|
| A | -2.36 mV | -3.12 steps | +0.84 mV | +0.12 steps | -6.71 mV | -7.79 steps |
| B | -1.38 mV | -1.73 steps | +0.15 mV | -0.10 steps | -3.68 mV | -4.09 steps |
| C | -0.68 mV | -0.71 steps | -0.10 mV | -0.15 steps | -1.46 mV | -1.53 steps |
| D | -0.27 mV | -0.31 steps | -0.00 mV | -0.04 steps | -0.65 mV | -0.69 steps |

A step is 1 mV at the output, so the two modes differ by at most 1.1 mV (channel A at fast), and
every offset lies well inside the trim range of +/-15 mV. With out guarded in the core's layout,
channel A's offset at tt fell from -10.68 mV to -2.36 mV (`doc/notes/out-coupling-offset.md`).
The step bench runs at `reltol=1e-3`, so read its offsets to about 0.5 mV (trapezoidal
integration read channel A's 0.4 mV apart from Gear's).

The crossings of the corner ranges, run once outside CI, are in `doc/crossings.md`; every block
met its row there. The integrator core's layout is described in `doc/integrator_layout.md`.

![Step response of the four channels at tt](doc/step_tt.png)

## What changed in this cut

The logic's reset, clamp and preamp-reset outputs are active low, so that a chip whose logic
outputs are all low has both integrators reset and clamped, the DAC tops and the comparator's
inputs at VAG and the comparator's selects open; the whole circuit has an operating point at every
corner. The four trim DACs share one 5-bit bottom-plate bus. Every comparator read ends a clock
before INT1's channel switches open. C3's calibration gate equals its normal one. The level
shifters' input inverters are thin-oxide devices, as in the logic. The integrator core is drawn
and simulated from its extraction in both integrators. In the core's layout, x and every top
plate keep a vss guard stub between themselves and any stub that moves, which gave back the 0.6 dB
of centre gain that the first drawn core had lost (`doc/notes/centre-gain.md`). The logic's
outputs come 0.1 ns after the clock, which ended the solver stops at logic edges
(`doc/notes/solver-stops.md`), and the calibration pass runs at `reltol=1e-3`
(`doc/notes/cal-pass-accuracy.md`). The core's out is guarded like x: the late switches' and the
clamp's gate lines beside it had put about 0.9 fC into every channel each slot, most of the
extracted core's offset (`doc/notes/out-coupling-offset.md`). A power-on hold (`cells/por.sp`)
keeps reset and both clamps on while the 1.2 V logic supply is low or fails, which the `powerup`
bench checks (`doc/notes/power-up-late-logic.md`). One calibration pass on the whole circuit read
every residual within 0.04 step of the INT1 half that CI runs (`doc/notes/int1-half-check.md`).
The logic has a reset test in Icarus (`benches/logic.py`), which a planted fault that drops the
trim codes' reset must fail.
`doc/design_review.rst` holds the review of the first cut and of these changes, and `doc/notes/`
one note for each design failure met.

## How the figures are measured

The `step` bench applies +0.5 V and -0.5 V steps to all four inputs in two runs, demultiplexes
OUT at the end of each channel's P2 for 16 frames after two reset frames, and fits half the
difference of the two runs to the second-order recurrence of H(z). The gain error is taken at each
channel's nominal centre. Half the sum of the two runs, fitted with the same poles and a constant
term, gives each channel's output offset in normal operation at zero trim (`offset_X_mv`).

The `cal_pass` bench runs on the INT1 half. A ramp of two frames with no trim and two with +8
steps reads each channel's residual and the DAC's own step from V1's steady slope, leaving out
the frame after the auto-zero frame. Two parallel runs then leave about +0.75 and -0.75 step on
every channel; each read is judged against V1's own change from the auto-zero instant to the
decision, and a read whose left residual is outside 0.25 to 1.25 steps fails the bench. Every
whole-circuit bench runs at `reltol=1e-3` (see `doc/notes/cal-pass-accuracy.md`) with ngspice's
own charge tolerance (`doc/notes/charge-tolerance.md`).

The `logic` bench runs `benches/logic_reset.sv` in Icarus: reset from time zero, then a full
calibration and normal operation; reset asserted off the clock edges twenty frames into the
search; and reset asserted in normal operation, followed by a start with codes kept by the host.
The comparator answer comes from a fixed-seed LFSR. Every output bit of the logic is checked at
each clock edge while reset is released, and `unknown_outputs` counts the bits that were X or Z at
any of them. The planted fault `tests/faults/trim_code_not_reset.patch` drops the trim codes'
reset and must turn this row from met to failed.

The `settle` bench holds each integrating phase for 3 us, reads the error at 1 us against the held
value and takes the last exit from the 1 mV band; the `core` bench does the same on the extracted
core alone. The comparator bench drives V1 and its VAG twin through the chip's own sense gates.

## Simulation cost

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

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file, each device with the reason for its size |
| `rtl/` | the timing, calibration and trim logic in SystemVerilog |
| `benches/` | plain ngspice decks, the command benches, the board decks they include, the logic's wrapper and its Icarus reset test |
| `tools/` | the measurement code that the benches share: deck assembly, demultiplexing, H(z) fit, settling and calibration readings |
| `layout/` | the gdstk script that draws the integrator core, its PCell maker and the finger merge |
| `tests/` | pytest tests of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the design review table, the layout's page and notes on design failures |
