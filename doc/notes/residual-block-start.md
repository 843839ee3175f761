# Residual block run started off its operating state

The model takes each channel's residual charge from a short run of the whole circuit (normal operation) and of the INT1 half (calibration): the logic starts mid-frame, and each integrating capacitor's charge is read with its switches open before and after the P1 of the second frame.

At the operating point every switch is open, so the capacitor plates float, and the 1e12 ohm shunt pulls them to ground. In the first frame each plate jumped to VAG when its switch closed, its parasitic to ground put up to 25 mV onto its channel, and VO held about 20 mV through the run. The normal-mode charge then depended on C3's share to 1%, 0.26 step on channel D for a 1% error. Holding reset through the first frame instead left each capacitor in a state that its own switches never leave it in, and the second frame read +220 uV a frame on every channel instead of about -100 uV.

The run now starts every floating plate at VAG, where it floats in operation. VO then stays within 0.3 mV, and the normal-mode charge read -3.43, -1.89, -0.74 and -0.31 steps at tt, against -3.34, -1.84, -0.73 and -0.30 from the whole circuit at zero input.
