# Supply dependence of the calibration residual

In calibration, INT1 integrates each channel's residual charge every frame, and the output offset after trim is that residual divided by C3. Calibration runs at the supply of the moment, so a part that is later run at another supply keeps the residual's change with the supply as output offset. The `supply_charge` bench measures that change. It runs the INT1 half in calibration, as the model's residual block does (14.65 us, no trim), once at 3.0 V and once at 3.6 V at the same process corner and temperature, and reads each channel's CI across its last whole P1. It prints the residual in aC and in steps of the channel's own DAC, and channel A's change as output offset per volt of supply (`supply_offset_mv_per_v`, 1 mV per step).

The bench runs at the fast corner only (ff, 85 C, best-case passives, 1.32 V logic supply), where the design review found the effect (finding 24), and sets the two supplies itself. At that corner CI is 3.603 pF and one step of A is 114.8 aC, against the nominal 127 aC.

## Cause

The residual is the sum of many switch charges of either sign, and several of them grow with the gate swing. To split it, `make supply_split` runs the bench with `--groups`. Each switch group in turn is then driven from its own level shifters and drivers on a fixed 3.3 V supply while the chip supply moves, and the group's share is what holding it takes away. The switches' n-wells stay on the chip supply, so a share covers the gate swing and not the body effect.

| Group held at 3.3 V | Share at 3.0 V (steps) | Share at 3.6 V (steps) | Share (mV/V) |
|---|---|---|---|
| INT1 channel switches | +4.73 | -4.94 | -16.12 |
| INT1 CDS clamp | -4.88 | +5.10 | +16.64 |
| C3 flip hold | +3.27 | -2.71 | -9.97 |
| DAC top-plate switches | +1.20 | -1.45 | -4.41 |
| Not split (comparator path, body effect, the rest) | +0.82 | -3.85 | -7.80 |
| Channel A in total | +5.14 | -7.85 | -21.66 |

Figures are channel A's, from run `build/supply_split` (fast corner, schematic with the extracted integrator core). In charge the shares are alike on every channel (the switches are alike), so on B, C and D they fall with C3: channel switches -8.64, -3.38 and -1.89 mV/V, clamp +8.90, +3.41 and +1.93. The comparator path's own run could not be made, because the comparator cell was being changed in the tree at the time.

The channel switches and the clamp carry the largest shares and nearly cancel, because the clamp's charge at the start of P1 lands on X1 and then in CI. The flip hold and the DAC together carry -14.4 mV/V, and they have one cause. C3's X1 switch and the DAC's X1 switch close in P1 while INT1's early switch joins X1 to CI, so CI supplies their channel charge. Both open on the late tap, after the early switch has opened, so the charge that they give back goes to X1 and to their own plates, which the clamp and the next reset clear. Their whole channel charge, and its growth with the supply, therefore leaves CI every frame.

## Dummy on C3's top plate (tried, not kept)

A dummy transmission gate on each C3 top plate, with its gates swapped so that it is on while the X1 switch is off, returns that charge. At the start of P1 its charge joins CI's island and replaces what the X1 switches take. At the end of P1 it is drawn from the floating top plate, which C3's own switch resets in P2. The INT1 core is drawn, so the trial kept out of it.

| Circuit | Run | A at 3.0 V | A at 3.6 V | A (mV/V) | B | C | D (mV/V) |
|---|---|---|---|---|---|---|---|
| As drawn, no dummies | `build/supply_split` | +5.14 (+590 aC) | -7.85 (-902 aC) | -21.66 | -11.02 | -3.92 | -2.05 |
| Full-size dummies on C3's and the DAC's X1 switches | `build/supply_after` | +0.95 (+110 aC) | +9.76 (+1121 aC) | +14.68 | +8.31 | +3.42 | +2.08 |
| One dummy of 0.75u/1.5u on each C3 top plate | `build/supply_half` | +2.96 (+340 aC) | +1.34 (+154 aC) | -2.70 | -1.01 | -0.18 | +0.05 |

All three were run in the `supply_charge` bench at the fast corner. Full-size dummies overcorrect, because they also cancel the body-effect part that the held-swing split does not show. A dummy of half the two switches' combined size (1u/2u and 0.5u/1u) meets the 5 mV/V target on every channel, and it moves the residual itself toward zero.

The same dummy costs a row, so the circuit is kept as it was. Its on-state capacitance adds to C3's top-plate load, and `signoff sim signoff/blume.toml step --corner tt` (run `build/supply_step`, schematic with the extracted core) read k3 on A as 0.03286, against 0.03118 in the last step run without it (`build/signoff`). Channel A's centre moved to 1035 Hz, and `step_centre` read 3.49% against its 3% limit. B, C and D stayed within 0.9%, `function_typ` read 0.183 dB and `agreement` 0.49%. To take the dummy in, each C3 must first be made smaller by the load that the dummy adds (about 6.7 fF on A, read from the change of k3), and `step` and the calibration benches run again.

## Row

The row `supply_offset` holds channel A's figure at the fast corner to the 5 mV/V target, and stays in `signoff/pending` while it is missed. On the circuit as drawn, `signoff sim signoff/blume.toml supply_charge --corner fast` (run `build/supply_kept`) printed 21.66 mV/V, from +5.16 steps at 3.0 V and -7.84 at 3.6 V, in 237 s of CPU. That is above the 5 mV/V target. The figure is the magnitude, and the signed value is printed beside it as `supply_offset_signed_mv_per_v`.

## With the capacitors scaled for noise

The noise redesign made every capacitor 2.5 times larger (`doc/notes/noise-estimate.md`) and left the flip-hold, DAC and branch switches as they were, so their charge, which carried the sensitivity, is divided by 2.5 at the output. The channel switches doubled and the clamp switch grew 2.5 times with CI. `signoff sim -j 2 --out build/new_supply signoff/blume.toml supply_charge --corner fast` on the tree of a1cf7f3 before CI (schematic with the extracted core) read:

| Channel | 3.0 V (steps) | 3.6 V (steps) | mV/V |
|---|---|---|---|
| A | +3.26 (+933 aC) | +1.65 (+470 aC) | -2.70 |
| B | +1.59 | +1.00 | -0.99 |
| C | +0.68 | +0.55 | -0.21 |
| D | +0.50 | +0.48 | -0.04 |

Channel A's 2.70 mV/V meets the 5 mV/V target, so the row left `signoff/pending`. A step is now 2.5 times the charge it was, so the same 590 aC at 3.0 V would read 2.1 steps where it read 5.2. `make supply_split` was not run on the new sizes, so how the switch groups share the 2.70 mV/V is not measured; the design review's row 38 expects the clamp's share to stay as it was.
