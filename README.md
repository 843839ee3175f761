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
| `make` | installs the Python packages, builds the logic and the integrator layout, runs the whole-circuit step response at tt (about 15 minutes), prints its figures and writes `build/step_tt.png`, whatever rows are still open |
| `make test` | runs the tests of the measurement code and the layout scripts |

Other targets: `make signoff` runs both configurations whole, `make layout` draws and extracts the
integrator core, `make layout_png` redraws `doc/integrator_layout.png`, `make gmid` sweeps the kit's
gm/ID tables and `make comparator` runs the comparator's bench with its mismatch samples. `bash
.ci/run` is what CI runs.

## Results

RESULTS_TABLE

## What changed in this cut

The logic's reset, clamp and preamp-reset outputs are active low, so that a chip whose logic
outputs are all low has both integrators reset and clamped, the DAC tops and the comparator's
inputs at VAG and the comparator's selects open; the whole circuit has an operating point at every
corner. The four trim DACs share one 5-bit bottom-plate bus. Every comparator read ends a clock
before INT1's channel switches open. C3's calibration gate equals its normal one. The level
shifters' input inverters are thin-oxide devices, as in the logic. The integrator core is drawn
and simulated from its extraction in both integrators. `doc/design_review.rst` holds the review
of the first cut and of these changes, and `doc/notes/` one note for each design failure met.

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
decision, and a read whose left residual is outside 0.25 to 1.25 steps fails the bench. It runs at
`reltol=3e-4`, the other whole-circuit benches at `reltol=1e-3` (see
`doc/notes/cal-pass-accuracy.md`).

The `settle` bench holds each integrating phase for 3 us, reads the error at 1 us against the held
value and takes the last exit from the 1 mV band; the `core` bench does the same on the extracted
core alone. The comparator bench drives V1 and its VAG twin through the chip's own sense gates.

## Simulation cost

The whole circuit has 686 MOS devices, 70 cap_cmim and 9 rppd (the first cut had 770 MOS), and
its INT1 half 585 MOS. The integrator core's extraction has 104 transistors, one for each finger;
`layout/merge_fingers.py` joins them into the schematic's 47 devices with the same widths, junction
areas and finger counts, and keeps every extracted capacitor.

The table gives ngspice's `rusage all` for 24.5 us of the `idd` bench at tt, one run each, on this
machine with six to ten other runs beside it, so read it to about 20%.

| Circuit and settings | CPU s | s per us | Accepted points | Rejected points |
|---|---|---|---|---|
| first cut, 770 MOS (wall time, no `rusage`) | about 180 | about 7.3 | | |
| shared trim bus, safe power-up state, schematic core, 686 MOS | 198.7 | 8.1 | 9297 | 3720 |
| the same with `xtrtol=7` (given up, see `doc/notes/xspice-trtol.md`) | 143.9 | 5.9 | 4292 | 1643 |
| extracted core with merged fingers, thin-oxide shifter inputs, `xtrtol=7` | 122.2 | 5.0 | 5007 | 1660 |
| as committed (trtol=1) | IDD_CPU | IDD_RATE | | |

Each slot holds six clock periods with switch edges, and about 50 (with `xtrtol=7`) to 110 (without)
of a slot's time points fall in each of them; the other 26 clock periods take about 3 each. The
target of 4 s of CPU a simulated microsecond is not met: the truncation tolerance that would have
halved the time points moved the step's gain by 0.5 dB.

CI_COST


## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a file, each device with the reason for its size |
| `rtl/` | the timing, calibration and trim logic in SystemVerilog |
| `benches/` | plain ngspice decks, the command benches, the board decks they include, and the logic's wrapper |
| `tools/` | the measurement code that the benches share: deck assembly, demultiplexing, H(z) fit, settling and calibration readings |
| `layout/` | the gdstk script that draws the integrator core, its PCell maker and the finger merge |
| `tests/` | pytest tests of the measurement code; `tests/faults/` holds the planted faults |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | the design review table, the layout's page and notes on design failures |
