# Clamp gate coupled to the summing node

With the drawn integrator in the whole circuit, the calibration ramp read residuals of +88, +48, +18 and +10 steps on channels A to D, the same 2.65 mV a frame on V1 for every channel, against a few steps on the schematic. The extraction showed 5.25 fF from the clamp's gate line to x and 2.57 fF from its complement. The clamp opens at the end of P2 with x left floating for one clock, so the difference, 2.7 fF times 3.3 V or 9 fC, stayed on x and went into the next channel's capacitor in every frame. When the clamp closes, the amplifier is in unity gain and takes the opposite charge, so nothing cancels it.

The layout script placed the clamp's gate stubs beside its x stub over the 18 um from the NMOS row to the channel. The clamp is now drawn with its gate stubs beside its out stub, which has the amplifier's output impedance behind it, and x one pitch further. The summing node's track also sits between two tracks of vss. The extraction now gives 0.11 and 0.17 fF from clamp and clampb to x. The reset lines still couple 5.5 and 2.0 fF to x, which puts a one-time charge of about 11 fC into channel A's capacitor when the reset releases at the start of calibration and of normal operation.
