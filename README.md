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
      │   trim DAC A..D ──────────┘                          C4 (k4) damping ──┘
      └────────────────────────────────────────────────────────────────────────── VO
 V1 ─► auto-zero pairs ─► two-stage preamp ─► StrongARM latch ─► level down ─► logic
 logic (SystemVerilog, 1.2 V) ─► level shifters ─► 3.3 V drivers ─► switches
 bias (constant-gm, rppd) ─► both OTAs and the comparator
```

## Results

![Step response of the four channels at tt](doc/step_tt.png)

The plot is written by `tools/plot_step.py` from the samples of the `step` bench at tt.

Figures are from transistor-level schematics with estimated wire loads, unless the table says
otherwise. Only a last line of `SIGNOFF PASS` from `signoff run signoff/blume.toml` is a sign-off.
What is not met or not built yet is listed in `signoff/pending`, which CI prints.

Each figure comes from the CI run of `signoff run -j 8 signoff/blume.toml` on a clean clone of
commit 80870f1 (2026-12-23), on this project's schematics (transistors, with estimated wire
loads). Corners: tt is 3.3 V and 27 C; slow is ss, 3.0 V, -40 C with worst-case passives; fast is
ff, 3.6 V, 85 C with best-case passives. Supply current is taken at 3.3 V and 27 C at every
process corner.

| Row | Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|---|
| function_typ | worst gain error at the nominal centre | 0.5 dB (tt) | 0.096 dB | | | step |
| function | worst gain error at the nominal centre | 1.0 dB | 0.096 dB | 0.101 dB | 0.095 dB | step |
| step_centre (own) | worst fitted centre error | 3 % | 0.08 % | 1.36 % | 0.83 % | step |
| step_bandwidth (own) | worst fitted bandwidth error | 10 % | 0.51 % | 0.22 % | 0.72 % | step |
| settle_int1 | INT1 to 0.1% of a 1 V step | 1 us | 0.234 us | 0.318 us | 0.607 us | settle |
| settle_int2 | INT2 to 0.1% of a 1 V step | 1 us | 0.887 us | 0.887 us | 0.876 us | settle |
| memory_int1 (own) | channel A carried into B, INT1 | -91 dB | below -120 dB | below -120 dB | below -120 dB | settle |
| memory_int2 (own) | channel A carried into B, INT2 | -85 dB | below -120 dB | below -120 dB | below -120 dB | settle |
| stability | worst phase margin, five loops | 60 deg | 69.7 deg | 68.1 deg | 69.4 deg | stab |
| startup | bias within 2% after a 1 us ramp (1 ms ramp: 0) | 20 us | 0.50 us | 0.54 us | 0.50 us | startup |
| supply_current | average in normal operation, trim loaded | 1.2 mA | 0.416 mA | 0.367 mA | 0.533 mA | idd |
| cal_sign | right sign of a one-step residual, both polarities | 1 | 1 (8 of 8) | 1 (8 of 8) | 0 (7 of 8) | cal_pass (outside CI) |

INT2's figure is set by a kick of about 1 mV when C3 samples VO one clock before the end of P2;
the step itself settles in about 0.3 us. At the fast corner the preloaded step of the settling
bench arrives as 0.89 V rather than 1 V. The slow corner's centre error comes from channel A
(986 Hz), whose C3 is sized for the parasitics at tt; channel A's fitted centre moved by about
1% between runs that differed only in how they started, so read it to that precision.
The memory figures are the difference of channel B's settled output between a chip whose channel
A holds +1 V and one whose channel A holds -1 V. It stayed below 1 uV, which is the bench's
resolution, so the table gives the bound.

The `cal_pass` figures come from `signoff sim benches/cal_pass.toml cal_pass --corner C
--samples 0` in this session, outside CI; its five-sample mismatch run has not been run yet. At the
fast corner channel A was read up where -0.78 steps were expected: its residual was -8.8 steps and
the trim +8, and the bench converts V1's ramp into steps with the nominal k3, so a DAC step about
10% off nominal at that corner is enough to flip a left residual of 0.78 steps. Referring the
residual to the DAC's own measured step is the next change to the bench.

The comparator's block bench (no row of its own) read all 12 cases right at every corner,
including the case of a previous channel on a 15-step ramp followed by -2.5 steps; its offset
referred to V1 was 4.3 uV at tt, 1.4 uV slow and 6.7 uV fast, and a 10-sample mismatch run at tt
gave a spread of 11.1 uV (sigma), all 12 reads right in every sample.

Rows of the model (calibration offset and time, crosstalk, noise, THD, agreement), the logic's
bench and flow rows, the integrator layout and the planted faults are not built yet and stand in
`signoff/pending`. Design targets of the plan that are missed, with no row of their own: OTA slew
is 5.8 V/us at tt against 10 V/us (settling still meets its row), and OTA2's unity-gain
bandwidth with the pin load is 5.9 MHz at tt against 6 MHz.

## Simulation cost

The whole circuit has 770 MOS devices (391 NMOS, 379 PMOS), 70 cap_cmim, 9 rppd and 261
estimated wire loads. A whole-circuit transient costs about 9 s of CPU per simulated microsecond
at tt on a quiet machine, against a plan of 8 s. The step bench runs its rising and falling steps
(146 us each) on two cores at once, about 22 minutes a corner.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its OSDI and d_cosim support,
Icarus Verilog and the `signoff` command, which this project needs for its sign-off runs. On a
fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | builds the logic, runs the whole-circuit step response at the typical corner and writes `build/step_tt.png` |
| `make test` | runs the tests of the measurement code |

Other targets: `make signoff` runs `signoff run signoff/blume.toml` whole, `make gmid` sweeps the
kit's gm/ID tables into `build/gmid/`, `make comparator` runs the comparator's block bench, and
`make cal_pass` runs one calibration pass on transistors at every corner and in a 5-sample
mismatch run at tt (about 35 minutes a sample, so it is kept out of CI; its configuration is
`benches/cal_pass.toml`). `bash .ci/run` is what CI runs.

## How the step is measured

The `step` bench applies +0.5 V and -0.5 V steps to all four inputs in two runs, demultiplexes
OUT at the end of each channel's P2 for 16 frames after two reset frames, and fits half the
difference of the two runs to the second-order recurrence of H(z). The difference removes the
constant charge that every frame adds to each integrator, which would otherwise read as gain and
damping on the low channels. The gain error is taken at each channel's nominal centre, and the
fitted centre and -3 dB bandwidth are compared with 1, 1.5, 3.5 and 6 kHz and 1.5 kHz.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file, each device with the reason for its size |
| `rtl/` | the timing, calibration and trim logic in SystemVerilog |
| `benches/` | plain ngspice decks, and the wrapper that runs the logic inside them |
| `tools/` | command benches, the demultiplexer, the H(z) fit, plots and the gm/ID sweep |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and notes on design failures |
