# Blume

Blume is a four-channel, time-multiplexed switched-capacitor bandpass biquad for the analog front
end of a mixed-signal microcontroller, on IHP SG13G2 with sg13_hv devices (3.0 to 3.6 V, -40 to
85 C). One pair of class-AB amplifiers serves all four channels. Each channel keeps its state on its
own pair of 10 pF integrating capacitors, and correlated double sampling (CDS) clamps each amplifier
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
| `make` | installs the Python packages, builds the logic and the integrator layout, runs the whole-circuit step response at tt with the model's channel D beside it (about 30 minutes on three cores), prints its figures and writes `build/step_tt.png`, whatever rows are still open |
| `make test` | runs the tests of the measurement code, the channel model, its co-simulation and the layout scripts |

Other targets: `make model` runs the channel model at tt (its block simulations, then the
calibration search co-simulated in Icarus, about 6 CPU minutes), `make signoff` runs both configurations whole, `make layout` draws and extracts the
integrator core and measures the coupling between its channels' plates (`make coupling` alone), `make layout_png` redraws `doc/integrator_layout.png`, `make gmid` sweeps the kit's
gm/ID tables, `make comparator` runs the comparator's bench with its mismatch samples, `make
crossings` runs each block's shortest bench at the crossings of the corner ranges
(`doc/crossings.md`) and `make whole_pass` runs the calibration pass on the whole circuit at tt
(`doc/notes/int1-half-check.md`). `make noise_check` checks OTA2's two CDS samples in a seeded
transient at tt, about 14 CPU minutes (`MODEL_RUN=` names a model run whose terms it prints beside,
`doc/notes/noise-transient.md`). `make flow` takes the logic through the kit's OpenROAD flow (the `flow` bench, about 1.6 minutes on
2 cores) and `make logic_png` redraws `doc/logic_layout.png` from it. `make datasheet` writes
`doc/datasheet.md` and its plots in `doc/datasheet/` from a sign-off run (`DATASHEET_RUN=`, default
`build/signoff/blume`; give `COMMIT=` when the run records no commit). `bash .ci/run` is what CI runs.

## Results

Figures on the schematic with estimated wire loads and the integrator core from its extraction,
unless said otherwise. Corners: tt is 3.3 V and 27 C; slow is ss, 3.0 V, -40 C with worst-case
passives; fast is ff, 3.6 V, 85 C with best-case passives. Only a last line of `SIGNOFF PASS` from
`signoff run` is a sign-off; what is missed or not built stands in `signoff/pending`.

The runs behind the figures: `CI` is `signoff run` inside `.ci/run` on a clean clone of commit
d1084ca with an empty HOME, which ended SIGNOFF PASS for the integrator and SIGNOFF OPEN for the
blume configuration (every row met but the pending `comparator_offset_hot_low`, the five planted
faults caught), in 4281 s on 8 cores for the blume configuration; `crossings` is `make crossings`
(`doc/crossings.md`). Model figures come from
block simulations of the same corner and sample. `doc/datasheet.md` gives every row with its
margin, view and run folder, generated from the same run.

| Row | Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|---|
| cal_offset | worst channel's output offset after calibration, search co-simulated with ramp and comparator noise (model) | 2 mV | 0.39 mV | 0.47 mV | 0.65 mV | CI |
| cal_offset_mismatch | the same, 10 samples at tt (model) | 2 mV | 0.26 to 1.12 mV | | | CI |
| pretrim_offset (stretch) | worst channel's output offset before calibration (model) | printed | 1.12 mV | 1.04 mV | 1.39 mV | CI |
| pretrim_offset_mismatch (stretch) | the same, 10 samples at tt (model) | printed | 0.36 to 2.26 mV | | | CI |
| cal_time | reset release to `cal_done`, logic in Icarus (model) | 500 us | 384.0 us | 384.0 us | 384.0 us | CI |
| cal_time_mismatch | the same, 10 samples at tt | 500 us | 384.0 us in every sample | | | CI |
| crosstalk | B's output at 1 kHz against A's, 1.53 fF between the plates from the drawn core (model) | -55 dB | -74.8 dB | -75.9 dB | -73.5 dB | CI |
| crosstalk_stretch | the same | -65 dB | met | met | met | CI |
| noise | output density at channel D's centre, both CDS samples of each amplifier (model) | 4 uV/rtHz | 2.69 | 2.28 | 3.11 | CI |
| noise_stretch | the same | 3 uV/rtHz | met | met | missed | CI |
| thd | worst channel at its centre, 2 Vpp output peak to peak (model) | -50 dB | -64.4 dB | -62.8 dB | -65.0 dB | CI |
| function_typ | worst gain error at the nominal centre | 0.5 dB (tt) | 0.058 dB | | | CI |
| function | the same at every corner | 1.0 dB | 0.058 dB | 0.064 dB | 0.070 dB | CI |
| step_centre (own) | worst fitted centre error | 3 % | 0.31 % | 0.42 % | 0.29 % | CI |
| step_bandwidth (own) | worst fitted bandwidth error | 10 % | 0.19 % | 0.09 % | 0.40 % | CI |
| agreement | channel D's step over 16 frames, model against transistors, worst difference against the peak | 2 % | 0.31 % | 0.26 % | 0.35 % | CI |
| charge_agreement (own) | INT1's normal-mode charge, model against transistors, worst channel | 0.5 step | 0.08 step | 0.11 step | 0.17 step | CI |
| settle_int1 | INT1 to 0.1 % of a 1 V step | 1 us | 0.229 us | 0.318 us | 0.169 us | CI |
| settle_int2 | INT2 to 0.1 % of a 1 V step | 1 us | 0.253 us | 0.340 us | 0.207 us | CI |
| memory_int1 (own) | channel A carried into B, INT1 | -91 dB | -96.5 dB | -95.7 dB | -97.4 dB | CI |
| memory_int2 (own) | channel A carried into B, INT2 | -85 dB | -98.9 dB | -98.1 dB | -99.8 dB | CI |
| core_settle | extracted core alone, 0.1 % of 1 V | 1 us | 0.280 us | 0.373 us | 0.235 us | CI (integrator) |
| cal_sign | right sign of a one-step residual, both polarities | 1 | 1 (8 of 8) | 1 (8 of 8) | 1 (8 of 8) | CI |
| cal_sign_mismatch | the same, 5 samples at tt, one pass each with both signs | 1 | 1 in every sample | | | CI |
| comparator_reads (own) | right reads of 12 | 12 | 12 | 12 | 12 | CI |
| comparator_reads_mismatch (own) | the same, 10 samples at tt | 12 | 12 in every sample | | | CI |
| comparator_offset_hot_low (own) | offset referred to V1 at ff, 3.0 V, 85 C, logic supply 1.08 V | +/-30 uV | | | 99.2 uV, missed | CI |
| supply_offset (own) | channel A's calibration residual against the supply, 3.0 to 3.6 V at ff, 85 C (INT1 half) | 5 mV/V | | | 2.70 mV/V | CI |
| stability | worst phase margin | 60 deg | 76.7 deg | 74.5 deg | 77.0 deg | CI |
| startup | bias within 2 % after a 1 us ramp (1 ms: 0) | 20 us | 0.50 us | 0.54 us | 0.50 us | CI |
| supply_current | average at 3.3 V, 27 C, each process corner | 1.2 mA | 0.752 mA | 0.664 mA | 0.864 mA | CI |
| powerup (own) | reset and clamp taps safe with the 1.2 V supply late, then failed (1 us and 1 ms ramps) | 2.7 V | 3.3 V | 3.0 V | 3.6 V | CI |
| logic_reset | output bits unknown at a clock edge with reset released, after reset at power-up, in calibration and in normal operation (Icarus) | 0 | 0 | | | CI |
| logic_failures | failed checks of the search testbench's 39 cases around the model (Icarus) | 0 | 0 | | | CI |
| flow_violations | routing DRC, slew, capacitance and fanout violations of the routed logic | 0 | 0 | | | CI |
| flow_slack_slow | worst setup or hold slack at the slow corner, 5% derate | 0 ns | 0.306 ns (hold) | | | CI |
| flow_slack_fast | worst setup or hold slack at the fast corner, 5% derate | 0 ns | 0.101 ns (hold) | | | CI |

The planted fault that exchanges the trim bus's references turned `cal_offset` from met to
failed at every corner (16.72, 16.66 and 17.01 mV at tt, slow and fast, against 0.39, 0.47 and 0.65 mV): every DAC then adds to the residual, and the search ends at the largest code.

Each channel at each corner, all from CI: INT1's charge a frame in normal operation at zero trim
and no signal, from the transistors (`step`) and from the model's block runs, beside the
residual that calibration reads on transistors (`cal_pass`), and the model's output offset
before and after calibration with the code that the search chose. A step is 1 mV at the output.

| Channel | Corner | step: charge (steps) | model: charge (steps) | cal_pass: residual (steps) | model: before (mV) | model: after (mV) | code | model: mode difference (steps) |
|---|---|---|---|---|---|---|---|---|
| A | tt | +1.20 | +1.12 | +1.43 | +1.12 | -0.39 | 49 (-1.5) | -0.23 |
| B | tt | +0.64 | +0.61 | +0.75 | +0.61 | +0.11 | 48 (-0.5) | -0.09 |
| C | tt | +0.33 | +0.32 | +0.36 | +0.32 | -0.18 | 48 (-0.5) | -0.02 |
| D | tt | +0.29 | +0.28 | +0.30 | +0.28 | -0.22 | 48 (-0.5) | -0.00 |
| A | slow | +1.16 | +1.04 | +1.19 | +1.04 | -0.47 | 49 (-1.5) | -0.09 |
| B | slow | +0.54 | +0.49 | +0.56 | +0.49 | -0.02 | 48 (-0.5) | -0.04 |
| C | slow | +0.22 | +0.20 | +0.22 | +0.20 | -0.30 | 48 (-0.5) | -0.00 |
| D | slow | +0.18 | +0.16 | +0.17 | +0.16 | -0.34 | 48 (-0.5) | -0.00 |
| A | fast | +1.57 | +1.39 | +1.78 | +1.39 | -0.11 | 49 (-1.5) | -0.26 |
| B | fast | +0.94 | +0.85 | +1.07 | +0.85 | -0.65 | 49 (-1.5) | -0.14 |
| C | fast | +0.54 | +0.51 | +0.58 | +0.51 | +0.01 | 48 (-0.5) | -0.03 |
| D | fast | +0.49 | +0.48 | +0.49 | +0.48 | -0.03 | 48 (-0.5) | -0.00 |

The per-channel table is from CI on d1084ca. The model reads channel A's normal-mode charge 0.17
step below the transistors' at the fast corner, within `charge_agreement`'s 0.5 step
(`doc/notes/c3-top-plate.md`). The normal-mode charge and the calibration-mode residual differ by
at most 0.34 step on the transistors (channel A at fast), so a channel calibrated in one mode
keeps well within the 2 mV row in the other. With the capacitors 2.5 times larger every switch
charge is a smaller share of a step, and every offset before calibration is within 1.4 mV at the
corners and 2.3 mV in the mismatch samples, well inside the trim range of +/-15.5 steps. The search
sees each channel's own ramp noise (11.7 uV a frame on A, 26.8 uV on D at tt), so its code can
end a half step from the nearest, as on channel A (-1.5 steps for +1.12 mV).

The crossings of the corner ranges, run once outside CI, are in `doc/crossings.md`; every block
met its row there. The integrator core's layout is described in `doc/integrator_layout.md`.

The comparator's offset at ff, 3.0 V and 85 C is 99 uV. Returning its reset legs to VAG instead
of the VAG twin brought it to -0.96 uV in CI on a86e8a5, but stopped one model run there, so the
change was taken out and the row `comparator_offset_hot_low` is pending
(`doc/notes/comparator-hot.md`). The calibration residual moves with the supply: at the fast
corner channel A reads +3.26 steps at 3.0 V and +1.65 at 3.6 V, 2.70 mV of output offset per
volt (`supply_charge` bench, row `supply_offset`), so a part calibrated at one supply keeps that
change when the supply moves afterwards. On the first design, with 4 pF capacitors, it was 21.66
mV/V (`doc/notes/supply-offset.md`).

The plot below is the `step` bench's run at tt in CI on d1084ca (`tools/plot_step.py` on its
`step_samples.csv`).

![Step response of the four channels at tt](doc/step_tt.png)

## What changed in this cut

The noise estimate is complete. CDS samples each amplifier's white noise twice, as its clamp opens
and as the channel's switches open, and the model now takes both, with X1's noise that C2D samples
with V1 and its covariance against what CI1 keeps. On the first design that estimate read 5.08
uV/rtHz at the fast corner against the 4 uV/rtHz limit (`doc/notes/noise-estimate.md`), so every
capacitor is now 2.5 times larger (CI = 10 pF, the DAC units with C3 so that a step stays 1 mV),
and each amplifier runs its first stage at twice the current into twice the Miller capacitance,
with a shorter input pair that keeps X's island small. A reviewer worked the new sizes through
before the cells changed (`doc/design_review.rst`, rows 37 to 43), and the integrator core is
redrawn at the new sizes by the same script. THD is judged at 2 Vpp peak to peak, the search's
decisions see each channel's own ramp noise, and the coupling between the channels' plates is
measured in the drawn core (a field solve across the shields, `doc/notes/coupling.md`). `make
noise_check` runs a seeded transient outside CI that checks the model's arithmetic for OTA2's two
samples (`doc/notes/noise-transient.md`).

## Channel model

The model in `model/` advances the four channels frame by frame, in the order of their slots, as
charge balances on X1 and X2 (`model/channel.py`). INT1 adds, each frame, the flipped hold
(-k3 VO), the trim, its residual charge, a term in the square of the held VO, the settling memory
of the previous channel and the coupling from the channels beside it; INT2 adds k1 times the
input, k2 V1 and its own residual charge, and C4 damps it. Both integrators solve their finite
gain from the amplifier's error against its output, which also carries the output nonlinearity.
With the output taken at the end of P2 in frame n and the input sampled in P1 of the same frame,
the loop realises z H(z), which has the specification's magnitude.

The `model` bench (`benches/channel_model.py`) makes every parameter from block simulations at
the corner and mismatch sample that signoff gives it, then runs the search of
`rtl/blume_logic.sv` in Icarus through cocotb with the model as its plant (`model/cosim.py`). The
logic's controls drive the model frame by frame, and the model's comparator answers each
decision with its offset and a seeded noise draw. Each channel's offset is then read in normal
operation with the codes that the search chose.

| Parameter | Block simulation |
|---|---|
| k1 to k4, CI, the DAC units | AC of each cap_cmim as the cells size it, C3 with its top-plate load on the flip hold; CI with the capacitance that the extracted core adds across its plates (`model/blocks.py`); k3 of every channel raised by channel A's excess on the flip hold (next row) |
| amplifier gain and output nonlinearity | DC sweep of the OTA with its non-inverting input at VAG, fitted to fifth order |
| settling memory, carry across the clamp | the extracted core, a +0.5 V and a -0.5 V step on channel A, then channel B after the clamp (`model/settling_block.py`) |
| residual charge in each mode | one frame of every channel's P1 and P2 after a frame that sets its state: the whole circuit in normal operation, the INT1 half in calibration, both started mid-frame by the logic (`model/residual.py`) |
| charge against the held VO | channel A's flip hold and INT1 holding 0, +0.5 and -0.5 V (`model/flip_block.py`) |
| DAC step of each bit and sign | each channel's DAC on the shared trim bus into an OTA and CI, the bus driven as the logic drives it |
| comparator offset and noise | auto-zero and two one-step reads through the chip's sense path, and `.noise` of the preamp with the auto-zero pair's kT/C (`model/comparator_block.py`) |
| amplifier noise | `.noise` from 10 kHz to 1 GHz of every channel's INT1 integrating loop (across CI), and for channel D also V1 and V1 less CI (which C2D samples), INT2's integrating loop (across CI) and OTA2 clamped in unity gain with C1, C2D and C4 on X2 and the pin on its output; OTA1 clamped with X1's parasitics; X's island capacitance from an AC read with the clamp open (`model/blocks.py`, `noise_deck`) |
| coupling between channels | the larger of Magic's extraction at a halo as wide as the capacitor pitch and a two-dimensional field solve across the grounded shields with the kit's layer heights (`make layout`, `layout/measure_coupling.py`); the bench also prints the crosstalk with the shields left out |

The figures are `offset_before_mv` and `offset_after_mv` (worst channel), `cal_time_us` (reset
release to `cal_done`), `crosstalk_db` (channel A at 2 Vpp and 1 kHz, B at 1.5 kHz, B's output at
1 kHz against A's, by a coherent DFT of 1000 demultiplexed frames, `model/spectrum.py`), `thd_db`
(2 Vpp peak to peak at the output at each channel's centre, worst channel) and `noise_uv`. The
noise at channel D's centre is an estimate: every frame's kT/C of the branches, each amplifier's
sample as its clamp opens (the island's charge, (C1 + C2D + C4 + Cp)/CI of X2's noise, and Cp/CI of
X1's) and as the channel's switches open (the noise across CI), and X1's noise that C2D samples
with V1, are taken as white sample sequences, folded onto the 125 kHz output sequence and shaped by
the loop, one-sided, with the covariance of X1's noise and CI1's charge through both paths. The
bench prints every term a frame and its share of the density. In calibration the plant draws each
channel's INT1 noise a frame into V1 (kT/C of its C3 and DAC, OTA1 across its CI and OTA1's clamp
sample), beside the comparator's own noise at each decision.

## Logic

The timing and calibration logic (`rtl/blume_logic.sv`) has two benches. The `logic` bench runs
the reset test in Icarus and a self-checking cocotb testbench (`benches/logic_testbench.py`) around
the model's plant with ideal channel numbers: 39 cases of `tests/cases/logic_cases.toml` (seed
4817) with residuals across and past the +/-15.5-step range, opposite signs in every set,
residuals on and beside code boundaries, 25 uV rms comparator noise, the trim load port and the
skip path. Each channel's code must be the search code that leaves the least residual, or its
neighbour where the residual lies within 4 sigma of the decision noise of their boundary, and
`cal_done` must rise 384.03 us after reset release (16.03 us on the skip path). The planted fault
`tests/faults/half_unit_with_sign.patch` sets the half unit with the sign, and turned `failures`
from 0 to 42 (22 of the 39 cases) in CI on bb21f7b and to 42 again on d1084ca.

The `flow` bench (`flow/run.py`) runs the kit's stock OpenROAD flow with the slow and fast corners,
a 62.5 ns clock and a 5% derate, then times the routed block at each corner alone.

| Figure (`flow` bench, CI on d1084ca) | Slow | Fast |
|---|---|---|
| Setup slack | 18.27 ns | 19.76 ns |
| Hold slack | 0.31 ns | 0.10 ns |
| Routing and electrical violations | 0 | 0 |

The routed block holds 493 cells (and 1030 fill cells) in a core of 109.44 x 105.84 um (`doc/logic_layout.png`). Load codes
through `trim_load` only together with `cal_skip`: the search starts from whatever the registers
hold. No KLayout DRC or LVS has been run on the routed logic.

## How the figures are measured

The `step` bench applies +0.5 V and -0.5 V steps to all four inputs in two runs, demultiplexes
OUT at the end of each channel's P2 for 16 frames after two reset frames, and fits half the
difference of the two runs to the second-order recurrence of H(z). The gain error is taken at each
channel's nominal centre. It also reads each channel's V1 near the end of its P1 and takes INT1's
charge a frame in normal operation at zero trim: V1's change less the C3 term, on the half-sum of
the two runs, with C3's share fitted on their difference. That charge is fitted as a constant plus
a term in the square of the VO that C3 held, because the switches' charge moves with that level,
and the constant is printed in steps of 1 mV at the output (`charge_X_steps`); the output's
even-order term is fitted apart (`even_X_per_v`). Beside the runs, the bench builds the model
from block simulations of its own, runs channel D's step on it (`agree_pct`, the largest
difference over the 16 frames against the transistors' peak) and compares the model's
normal-mode charge of each channel with the transistors' (`charge_gap_steps`).

The `cal_pass` bench runs on the INT1 half. A ramp of two frames with no trim and two with +8
steps reads each channel's residual and the DAC's own step from V1's steady slope, leaving out
the frame after the auto-zero frame. At a corner, two parallel runs then leave about +0.75 and
-0.75 step on every channel. A mismatch sample runs one pass that leaves +0.75 step on A and C and
-0.75 on B and D, swapped from one seed to the next, so the five samples read both signs on every
channel. Each read is judged against V1's own change from the auto-zero instant to the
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

The whole circuit has 695 MOS devices, 70 cap_cmim and 9 rppd, and its INT1 half 594 MOS; a
whole-circuit run costs about 7 s of CPU a simulated microsecond, nearly all of it in the six
clock periods of each slot that hold switch edges. The trials of settings that were made to
lower it are in `doc/notes/simulation-cost.md`.

A run of the `model` bench takes about 7 CPU minutes, two thirds of it its two residual runs (the
whole circuit for 15.6 us and the INT1 half for 14.7 us); its noise deck, ten `.noise` analyses of
seven amplifier loops, takes 5 s because each starts Newton's method from the OTA deck's
operating point. In CI on d1084ca, with the capacitors 2.5 times larger, the blume configuration
took 4281 s on 8 cores, `.ci/run` 73 minutes, and `times` gave 488 CPU minutes for all of
`.ci/run` (485.8 user, 2.4 system), against 495 CPU minutes and 82 minutes on aa242b6. In that run
the step run at tt took 1531 s of analysis (300 000 Newton iterations) and each pass of `cal_pass`
at tt about 1050 s (214 000), on a machine shared by eight runs at once. The budget of 240 CPU minutes and the 30
minutes that the specification aims at are missed, and `ci-cpu-budget` in `signoff/pending` says
so.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file, each device with the reason for its size |
| `rtl/` | the timing, calibration and trim logic in SystemVerilog |
| `benches/` | plain ngspice decks, the command benches, the board decks they include, the logic's wrapper and its Icarus reset test |
| `tools/` | the measurement code that the benches share: deck assembly, demultiplexing, H(z) fit, charge, settling and calibration readings |
| `model/` | the channel model, its block simulations, the co-simulation of the search in Icarus through cocotb, and the spectrum code |
| `layout/` | the gdstk script that draws the integrator core, its PCell maker and the finger merge |
| `tests/` | pytest tests of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the design review table, the layout's page and notes on design failures |
