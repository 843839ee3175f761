# C3's top-plate load is half its allowance

`cells/flip_hold.sp` sizes each C3 10 fF under k3 x CI, for the top-plate switches and wiring that carry their charge into X1. The model's capacitor deck measured about 5 fF on each top plate at tt (2.9 fF of the two open switches and 2 fF of wire), so C3 with its load is 4.1% under k3 x CI on channel A, 2.1% on B, 0.8% on C and 0.5% on D. The flip-hold deck, which flips a held level onto INT1, reads channel A's share as 0.03114 at tt, and the step's fit on transistors 0.03118, both 2% under the nominal 0.0318. The flip counts the switches' charge that moves in proportion to the held level, which the AC deck does not see.

The trim DAC's units were sized from the nominal C3, so one step is 1.046 mV at the output on A and 1.005 mV on D. Channel A's centre sits 0.6% low at tt. Both stay well inside their rows and the search rounds with the DAC's own step, so C3 was not resized.

## The model's C3 share from the flip

The model first took k3 from the capacitor deck, so its normal-mode charge in steps (q1 over k3) read 2.9% to 3.3% high on every channel, and `charge_agreement` was missed at the fast corner (0.58 step on A, CI on e566621). On that run the transistors' k3 stood above the capacitor deck's by 0.00085 to 0.00109 at tt and by 0.00097 to 0.00123 at fast on the four channels, nearly one absolute excess. The switches and CI are alike in every channel, so the model now adds channel A's excess from the flip deck (`model/flip_block.py`) to every channel's k3, in the model bench and in the step bench's own model, and keeps the capacitors' share in INT1's load. The step bench at tt (schematic, extracted core, `signoff sim ... step --corner tt`, b92c079) then read `charge_gap_steps` 0.105 against 0.205 before, and `agree_pct` 0.47 against 0.60. The residual run still reads 3 to 4% more charge than the step runs on A, which is not explained yet.
