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

Figures are from transistor-level schematics with estimated wire loads, unless the table says
otherwise. Only a last line of `SIGNOFF PASS` from `signoff run signoff/blume.toml` is a sign-off.
What is not met or not built yet is listed in `signoff/pending`, which CI prints.

RESULTS_TABLE

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with its OSDI and d_cosim support,
Icarus Verilog and the `signoff` command, which this project needs for its sign-off runs. On a
fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | builds the logic, runs the whole-circuit step response at the typical corner and writes `build/step_tt.png` |
| `make test` | runs the tests of the measurement code |

Other targets: `make signoff` runs `signoff run signoff/blume.toml` whole, `make gmid` sweeps the
kit's gm/ID tables into `build/gmid/`, and `make comparator` runs the comparator's block bench.
`bash .ci/run` is what CI runs.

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
