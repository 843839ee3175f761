# OTA2's noise on CI in a seeded transient

CDS samples OTA2's white noise twice in every slot of channel D. When the clamp opens, X2's island (C1, C2D, C4 and its parasitics) keeps the amplifier's noise in unity gain, and P2 moves that charge onto CI. At the end of P2 the channel switches open and CI keeps the noise of the integrating loop. The model takes both terms from `.noise`. The clamp term is ((C1 + C2D + C4 + Cp)/CI)^2 times the variance of X2 in the clamp loop, and the integrating term is the variance across CI in the integrating loop. `make noise_check` checks this arithmetic in a transient. Devices are silent in an ngspice transient, so the noise comes from a seeded source in series with the OTA's non-inverting input.

## Circuit and timing

The bench (`benches/noise_transient.py`, run through `benches/noise_check.toml`) writes plain decks around the schematic OTA, as the model's `ota_noise_deck` does. They contain the bias cell, the OTA, channel D's CI (cap_cmim from `cells/integrator.sp`) behind its near and far switches, the clamp switch, C1, C2D and C4 from X to VAG, 5 fF of wire on X and on the output, the 500 ohm and 4 pF pin, and C3D on the output through its own switch. The switch sizes are read from the cells. The circuit holds 44 MOS, and every input stays at VAG, so only noise moves CI.

Every slot repeats the chip's timing for channel D.

| Instant in the slot | Event |
|---|---|
| 0 ns | Clamp closes |
| 937.5 ns | Clamp opens, and X's sample is kept |
| 1000 ns | Near switch of CI closes |
| 1012 ns | Far switch of CI and C3D's switch close |
| 1937.5 ns | Near switch opens, and CI's charge is kept |
| 1949.5 ns | Far switch and C3D's switch open |

Every edge takes 2 ns. CI's voltage v(cy) - v(cx) is read at 1980 ns of every slot, and X is read 0.5 ns before the clamp opens.

## Source

The source is sized from `.noise` of the same circuit in the integrating loop. Its density is the sum of the OTA's own noise generators at 1 MHz, referred to the input, which is 9.53 nV/rtHz at tt. Every device together gives 10.65 nV/rtHz there. The samples come from numpy's `default_rng(1)`, one every 5 ns, with a variance of S/(2 dt), and a PWL joins them. This gives a one-sided density of S sinc^4(f dt), which is within 0.3 dB of flat up to 20 MHz and 3 dB down at 64 MHz. That is four times the clamp loop's -3 dB frequency (15.8 MHz, with 3.2 dB of peaking near 10 MHz) and six times the integrating loop's (11.2 MHz). In the clamp loop the grid keeps 0.83 of a white source's variance. Most of the remainder lies above 100 MHz, where the source still reaches X through the input pair's gate capacitance with a power gain of about 0.005, while the devices' own noise at X keeps falling (0.37 nV/rtHz at 1 GHz). The expected variance below therefore includes the grid's shape.

A second run with every sample at zero goes beside the first on the same grid. Each slot's change of CI is taken against it, so no slot-to-slot change other than noise is counted.

## Result

The run was made with `make noise_check` on the work tree of aa242b6 at tt (3.3 V, 27 C, schematic cells), with 400 slots after one warm-up slot and seed 1. The standard error of a variance over N slots is var x sqrt(2/(N - 1)), which is 7% here. The measured split takes X's sample times the island's share as the clamp term, and the slot's change with that charge taken out as the integrating term.

| Variance a slot on CI (uV^2) | Clamp | Integrating | Sum | Measured over sum |
|---|---|---|---|---|
| Transient, measured | 703 +/- 50 | 387 +/- 27 | 1104 +/- 78 | |
| Source through the loops' gains | 685 | 399 | 1083 | 1.02 +/- 0.07 |
| `.noise`, the OTA's own devices | 1051 | 506 | 1558 | 0.71 +/- 0.05 |
| `.noise`, every device | 1550 | 913 | 2463 | 0.45 +/- 0.03 |

The island's share of CI is 0.5732, read as v(cy, cx)/v(x) at 100 kHz in the integrating loop. With CI at 4.002 pF and C1 + C2D + C4 at 2.018 pF, Cp is 276 fF, which holds the wire, the switches' junctions and the OTA's input. ngspice's figure for a whole OSDI device is not the sum of its noise generators, so the bench adds up the generators and checks their sum against ngspice's total to 1%.

| `.noise` by group (uV^2) | Clamp | Integrating |
|---|---|---|
| OTA | 1051 | 506 |
| Switches | 459 | 372 |
| Bias | 39 | 34 |
| Capacitors | 0 | 1 |

## What it shows

The transient agrees with the source's variance through the loops' `.ac` gains to within the run's standard error (1.02 +/- 0.07), so the model's arithmetic holds. The clamp sample and the end-of-P2 sample add as independent variances, and the island's charge reaches CI scaled by (C1 + C2D + C4 + Cp)/CI. A fit of each slot's change to X's clamp sample gives that share as 0.579 +/- 0.021, against 0.573 from `.ac`. The split agrees term by term as well (1.03 and 0.97), but it takes the share from `.ac`, so only the sum and the fit test it. The changes of successive slots are independent (lag-one correlation -0.03). The noisy run alone gives the same 1104 uV^2, and the changes of the noiseless run vary by 0.002 uV^2, so the solver adds nothing. The mean change a slot moves from -15.6 uV without noise to -17.9 uV with it, which is within 1.4 standard errors and shows no rectification.

A flat source sized at 1 MHz gives only 0.71 of the `.noise` terms of the OTA's own devices, because the input noise is not flat. Referred to the input of the clamp loop, every device together gives 11.1 nV/rtHz at 100 kHz (flicker noise), 9.0 at 1 MHz, 12.4 at 10 MHz and 21 at 20 MHz, and the clamp loop passes those frequencies with 3.2 dB of peaking near 10 MHz. A flat source would need 11.8 nV/rtHz in the clamp loop and 10.8 nV/rtHz in the integrating loop to give the terms of the OTA's own devices. The model should therefore keep the `.noise` totals, because a density at 1 MHz times a noise bandwidth would read about 30% low.

The switches add 459 and 372 uV^2, which the injected source cannot represent. With every device, channel D's two INT2 terms total 2463 uV^2 a frame at tt, and the clamp term is the larger.

## Limits

- C4 stays between X and VAG in both phases, as in the model's `.noise` deck. On the chip it joins VO to X in P2, where it lies in parallel with CI.
- The far plates of C1, C2D and C4 sit on VAG without their own switches.
- The schematic OTA and switches stand in for the extracted core.
- The check runs at tt only.

## Running it

`make noise_check` runs `signoff sim --out build/noise_check benches/noise_check.toml noise_transient --corner tt` and then prints the comparison. In the run above the `.noise` decks took 2.3 s of CPU, the transient 421 s for 802 us (763 000 time points, 0.53 s per simulated microsecond) and the noiseless run 420 s. That is 843 s in all and 7 minutes on two cores. Two earlier runs of the same decks took 963 and 1010 s of CPU under other load and gave the same variance. Each run writes two records of 46 MB into its folder. The stretch row `noise_transient_source` in `benches/noise_check.toml` holds the ratio to the source's variance between 0.79 and 1.21 (three standard errors) and gates nothing.

To set a model run's terms beside the figures, give the folder that holds its `noise_terms.json` (keys `terms.d.int2_clamp_v2` and `terms.d.int2_ota_v2`, in V^2 a frame on CI):

```
make noise_check MODEL_RUN=FOLDER
python3 benches/noise_transient.py --report build/noise_check/spec/noise_transient/tt --model-run FOLDER
```

The second command prints a finished run again without simulating. A missing or garbled `noise_terms.json` stops either one with an error.

## Against the model's terms

`make noise_check MODEL_RUN=build/model_before/spec/model/tt` ran the same transient (400 slots, seed 1, 847 s of CPU) beside the model bench's terms of the first design at tt (`signoff sim -j 3 --out build/model_before signoff/blume.toml model --samples 0`). The model carries 1739 uV^2 for the clamp sample and 900 uV^2 for the integrating sample, 2639 uV^2 in all, against 2463 uV^2 from this bench's `.noise` of every device, and the transient's 1104 uV^2 of the injected source alone is 0.418 of the model's sum. The integrating terms agree (900 against 913). The clamp terms differ by the island's capacitance. The model reads X's island with the clamp open and a current into X (459 fF beside C1, C2D and C4), which is the capacitance that a noise voltage at X meets when the amplifier's inputs do not move with it, as for the clamp switch's own noise. A source in series with the amplifier's input moves the input pair's gate and source together, so part of the gate's charge stays put, and this bench's `.ac` read of 276 fF and the transient's fit of 0.579 +/- 0.021 for the island's share both see that smaller island. The model's clamp term is therefore high by about (2.477/2.294)^2, 17%, for the amplifier's own share, which is the conservative side.

## On the design with 10 pF capacitors

`make noise_check MODEL_RUN=<clone>/build/signoff/blume/spec/model/tt` ran again on the tree of d1084ca (the capacitors 2.5 times larger, the amplifiers' first stage doubled), beside the model bench's terms from CI on d1084ca at tt. 400 slots, seed 1, 858 s of CPU.

| Variance a slot on CI (uV^2) | Clamp | Integrating | Sum | Measured over sum |
|---|---|---|---|---|
| Transient, measured | 249 | 143 | 376 +/- 27 | |
| Source through the loops' gains | 241 | 149 | 390 | 0.96 +/- 0.07 |
| `.noise`, the OTA's own devices | 457 | 219 | 676 | 0.56 +/- 0.04 |
| `.noise`, every device | 589 | 351 | 941 | 0.40 +/- 0.03 |
| The model run's terms | 616 | 359 | 975 | 0.39 +/- 0.03 |

The transient again agrees with the injected source through the loops' gains within its standard error. The island's share of CI reads 0.533 from `.ac` (Cp 294 fF beside C1, C2D and C4 of 5.04 pF) and 0.516 +/- 0.020 fitted to the slots. The model's clamp term, with the island of the AC read with the clamp open (480 fF), is 5% above this bench's `.noise` of every device, and its integrating term 2% above, so the model's sum of OTA2's two samples is 4% on the high side of `.noise`.
