# Comparator offset at ff, 3.0 V, 85 C

The comparator stores V1 and its VAG twin on a 5 pF pair per channel in the auto-zero frame, and reads the change of V1 on the same pair in the decision frame. The preamplifier inputs and both offset-store nodes are clamped to VAG by small transmission gates (the reset legs) and joined by a short, which opens about 2 ns after the legs so that the legs' charge lands as common mode. In clock 13 of the auto-zero frame the reset is released while the channel's held plates are still connected to the inputs, so anything that moves one held plate and not the other in that window stays on the pair as offset.

## Cause

The reset legs returned to the comparator's `vag` port, which in the `sense` cell is the VAG twin (`agc`). That node is also the drive of every n-side bottom plate, and it reaches VAG only through the calibration gate `xcag` (1u/2u). When the legs opened, their charge kicked `agc` and with it the n-side held plate, while the short still joined both inputs and passed part of that kick to the p side. The short then opened, and once `agc` had settled the held pair kept the difference. The p side has no such path, because V1 is not a return for any leg.

You can see it in the input difference of the preamplifier during clock 13 of channel A's auto-zero frame: it rose to +72 uV at 3.0 V and to -89 uV at 3.6 V within 10 ns of the release, and the pair kept about +71 uV at 3.0 V (run `build/cmp_hot/probe`, ff, 85 C, best-case passives, schematic). The error follows the supply and not the temperature, as the table shows. The legs' charge and the short's delay both change with the supply, and these runs do not separate the two.

| Run (ff, best-case passives, schematic) | Supply | Temperature | Offset referred to V1 |
|---|---|---|---|
| `build/cmp_hot/base_ffhot` | 3.0 V | 85 C | 99.2 uV |
| `build/cmp_hot/ff27` | 3.0 V | 27 C | 87.0 uV |
| `build/cmp_hot/ff36` | 3.6 V | 85 C | -2.3 uV |

Four changes were tried on a copy of the `ff_hot_low` deck (runs under `build/cmp_hot/exp`). A 50 ohm V1 source in place of 1 kohm left 101.1 uV, so the integrator's output impedance plays no part. Opening the input short together with the legs gave 3.8 uV, and opening the legs after the short gave 22.2 uV. Returning the legs to VAG itself gave -1.0 uV, and that change was kept because it leaves the order of the edges as it was.

## Change

The comparator has a new port `vag_clamp` after `vag`, and all six reset legs (`xcm_1p` to `xcm_3n`) return to it. The `sense` cell ties it to VAG ahead of the calibration gates, so the twin's gated path now carries only the n-side bottom plates, like V1's path on the p side. No size, bias or timing changed. Outside calibration `agc` is held at VAG, so the legs clamp to the same voltage as before.

## Results

Every figure below is the `comparator` bench on the schematic with 12 right reads of 12. The tt, slow and fast rows come from `signoff sim signoff/blume.toml comparator --corner C --samples 0`, and the crossings from `signoff sim benches/crossings.toml comparator --corner C`. The runs before the change were made on an export of the committed tree (`build/cmp_hot/head_tree`).

| Corner | Before | Run | After | Run |
|---|---|---|---|---|
| tt | 10.4 uV | `before_tt` | 4.1 uV | `after_tt` |
| slow | 20.6 uV | `before_slow` | 1.1 uV | `after_slow` |
| fast | -2.3 uV | `before_fast` | 5.9 uV | `after_fast` |
| ff_hot_low | 99.2 uV | `base_ffhot` | -1.0 uV | `after_cross_ff` |
| ss_cold | 20.6 uV | `before_cross3` | 1.1 uV | `after_cross3` |
| tt_wcs | 9.5 uV | `before_cross3` | 4.4 uV | `after_cross3` |
| tt_bcs | 11.2 uV | `before_cross3` | 3.5 uV | `after_cross3` |
| ff, 3.0 V, 27 C | 87.0 uV | `ff27` | -0.5 uV | `after_ff27` |
| tt, 10 mismatch samples | -2.3 to 25.5 uV, sigma 9.5 uV | `before_mm` | -8.4 to 19.2 uV, sigma 9.5 uV | `after_mm` |

All runs are under `build/cmp_hot/`. The supply current of the block (`iq_ua`, averaged over the run) is unchanged to 0.01 uA at every corner, 69.1 uA at most against the 80 uA of the plan. The one exception is tt_wcs, where it fell from 50.7 to 44.6 uA because the operating point before the first frame drew 354 uA before the change and 44 uA after it. The latch's regeneration, from its clock edge to a split of half the supply on its internal nodes, took 0.14 to 0.22 ns at ff_hot_low and 0.12 to 0.20 ns at ss_cold after the change, against 0.14 to 0.26 ns and 0.12 to 0.20 ns before (runs under `build/cmp_hot/decide`). The `settle` bench at tt on the schematic core, which carries the sense path as a neighbour, read the same to 0.01 dB before and after (`before_settle`, `after_settle`).

## Row

The row `comparator_offset_hot_low` in `signoff/blume.toml` runs the comparator bench at the fast corner with both supplies at their lowest (`at = {vdd = 3.0, vddd = 1.08}`), which gives exactly the `ff_hot_low` deck, and holds the offset referred to V1 between -30 and 30 uV. It read -0.96 uV in `build/cmp_hot/rows`. It adds one run of the bench, about one CPU minute, to CI.

## Failure in CI, and the change taken out

CI on a clean clone of a86e8a5 met `comparator_offset_hot_low` (-0.96 uV) and every comparator
row, but the model bench's calibration-mode residual run of the INT1 half at tt sample 2 stopped
twice with "timestep too small" at node `vag` (5.45 us into the run), so `cal_offset_mismatch`
and `cal_time_mismatch` gave no value there. The legs' charge now lands on VAG itself, which the
run could not follow in that sample. The change was taken out of the cells again, so the comparator
is as it was before (99 uV at ff, 3.0 V, 85 C), and the row stays in `signoff/pending` until the
legs return to VAG without that stop (for example through their own small resistor to VAG).

The same CI run shows that the change reached beyond the comparator: against CI on bb21f7b,
`function_typ` at tt read 0.139 dB (was 0.078), `step_bandwidth` at tt 0.92 % (was 0.40 %),
`cal_offset` at fast 0.79 mV (was 0.32 mV) and `charge_agreement` at fast 0.39 step (was 0.31),
all still met; every other row moved by less than 0.01 in its unit.
