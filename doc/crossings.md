# Crossings of the corner ranges

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow, with `make crossings` (`signoff sim benches/crossings.toml`) on the schematic, with the integrator core from its extraction. The figures below come from that run on the tree of d1084ca, with the capacitors 2.5 times those of the first cut and the amplifiers' first stage doubled (`doc/notes/noise-estimate.md`); the first cut's figures are given beside where they differ.

| Corner | Process | Supply, logic supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 3.0 V, 1.08 V | -40 C | worst case |
| ff_hot_low | ff | 3.0 V, 1.08 V | 85 C | best case |
| tt_wcs | tt | 3.3 V, 1.2 V | 27 C | worst case |
| tt_bcs | tt | 3.3 V, 1.2 V | 27 C | best case |

| Bench and figure | Limit | ss_cold | ff_hot_low | tt_wcs | tt_bcs |
|---|---|---|---|---|---|
| `stab`, worst phase margin (first cut) | 60 deg | 74.5 (68.3) | 73.9 (66.7) | 78.4 (71.7) | 74.6 (67.6) |
| `startup`, settle after a 1 us ramp (1 ms ramp: 0) | 20 us | 0.54 | 0.68 | 0.45 | 0.52 |
| `comparator`, right reads of 12 | 12 | 12 | 12 | 12 | 12 |
| `comparator`, offset referred to V1 | (none) | 20.6 uV | 99.2 uV | 9.5 uV | 11.2 uV |
| `core`, settling to 0.1% of 1 V (extracted; first cut) | 1 us | 0.372 (0.429) | 0.252 (0.258) | 0.353 (0.394) | 0.258 (0.267) |
| `powerup`, reset and clamp taps safe with the 1.2 V supply late and failed (1 us ramp) | 2.7 V | 3.0 | 3.0 | 3.3 | 3.3 |
| `level_up`, shifter and driver delay | 20 ns | 13.4 | 13.7 | 13.2 | 11.6 |
| `level_up`, late tap after early tap | 3 ns | 11.8 | 12.6 | 12.2 | 10.6 |
| `trim_dac`, channel D's unit on V1 | 250 to 290 uV | 269.7 | 270.3 | 269.7 | 270.4 |
| `trim_dac`, 8-unit capacitor against the unit | 7.84 to 8.16 | 7.990 | 7.975 | 7.990 | 7.973 |

Every block works and meets its row at every crossing. The comparator's offset at ff, 85 C and 3.0 V is 99 uV, five times that of the other corners and above the 30 uV systematic budget of the plan, while every read stayed right. The `level_up` and `trim_dac` benches are block benches of this page only: the shifter with one driver loaded like a channel's switches at the lowest logic supply, and channel D's DAC (107.8 fF units) on the shared trim bus into an amplifier with a 10 pF capacitor in its feedback.
