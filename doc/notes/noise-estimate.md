# Channel D's noise on the complete estimate

CDS samples every amplifier's white noise twice, once as its clamp opens and once as the
channel's switches open at the end of the integrating phase. The model's noise deck
(`model/blocks.py`, `noise_deck`) takes both, with X1's noise that C2D samples with V1 and its
covariance against what CI1 keeps, and X's own island capacitance from an AC read with the clamp
open (459 fF at tt: the input pair's gate, the open switches and the wiring, against the 133 fF
guessed before). The bench prints each term a frame on CI and its share of the squared density
at 6 kHz.

## The first design (CI = 4 pF)

From `signoff sim -j 3 --out build/model_before signoff/blume.toml model --samples 0`
(schematic view with the extracted integrator core), each term in uV^2 a frame:

| Term | Integrator | tt | slow | fast |
|---|---|---|---|---|
| kT/C of C3D and D's DAC | INT1 | 891 | 608 | 1230 |
| OTA1 across CI, integrating | INT1 | 849 | 603 | 1152 |
| OTA1's clamp sample on X1's island | INT1 | 238 | 157 | 358 |
| kT/C of C1, C2D and C4 | INT2 | 1033 | 730 | 1368 |
| OTA2 across CI, integrating | INT2 | 900 | 646 | 1212 |
| OTA2's clamp sample on X2's island | INT2 | 1739 | 1272 | 2355 |
| X1's noise that C2D samples with V1 | INT2 | 688 | 501 | 900 |
| X1's noise against CI1's (covariance) | both | 180 | 135 | 237 |
| Density at 6 kHz (uV/rtHz) | | 4.36 | 3.68 | 5.08 |

The estimate that the noise row used before, kT/C and the integrating samples only, read 3.39,
2.84 and 3.95 uV/rtHz. OTA1's clamp term is 25 times the plan's guess because the island is
3.5 times larger than guessed.

## The change

Every capacitor is scaled by 2.5 (CI = 10 pF, each drawn as two stacked halves since one MIM may
not exceed 5625 um^2), with the DAC units so that a step stays 1 mV at the output. The amplifier
runs its first stage at twice the current into twice the Miller capacitance (10.3 pF a side), so
its sampled noise halves at the same unity-gain frequency, and its output stage at 1.5 times. The
input pair is 280u/0.8u rather than twice the first cut's 200u/1.2u, which keeps gm/ID near 20
with a 0.37 pF gate in place of 0.81 pF on X's island. The channel switches are twice as wide and
the clamp switch 2.5 times, and the zero resistor is about 1.6 kohm. The sizes were worked
through by a reviewer before the cells changed (`doc/design_review.rst`, rows 37 to 43).

In the CI run on a clean clone of d1084ca (the `model` bench, schematic view with the new
extracted core), each term in uV^2 a frame:

| Term | Integrator | tt | slow | fast |
|---|---|---|---|---|
| kT/C of C3D and D's DAC | INT1 | 359 | 245 | 496 |
| OTA1 across CI, integrating | INT1 | 325 | 234 | 434 |
| OTA1's clamp sample on X1's island | INT1 | 34 | 22 | 50 |
| kT/C of C1, C2D and C4 | INT2 | 415 | 293 | 550 |
| OTA2 across CI, integrating | INT2 | 359 | 262 | 475 |
| OTA2's clamp sample on X2's island | INT2 | 616 | 458 | 812 |
| X1's noise that C2D samples with V1 | INT2 | 311 | 230 | 410 |
| X1's noise against CI1's (covariance) | both | 92 | 68 | 121 |
| Density at 6 kHz (uV/rtHz) | | 2.69 | 2.28 | 3.11 |
| The first design's density | | 4.36 | 3.68 | 5.08 |

The fast corner meets the 4 uV/rtHz row with 22% of margin and the 3.2 uV/rtHz aim, and misses the
3 uV/rtHz stretch by 0.11. In the ten mismatch samples at tt the density is 2.66 to 2.74 uV/rtHz.
X's island reads 480 fF at tt (459 fF on the first design): the shorter input pair keeps its gate near the first cut's, and the wider switches add the rest, so at 10 pF the island is a smaller share of CI. The seeded transient
of `make noise_check` (`doc/notes/noise-transient.md`) shows that the amplifier's own noise moves
a smaller island than the AC read gives, so the clamp terms here are on the high side.
