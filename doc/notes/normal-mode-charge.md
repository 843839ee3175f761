# Normal-mode charge from the step runs

The first `step` bench took each channel's output offset from the constant term of a recurrence fit on the half-sum of its two runs, with the state at the reset release assumed. INT2 takes a constant charge every frame too, which leaves no offset at the output but switches on at the release, and the fit read it as offset: on the ideal recurrence, 32 uV a frame of INT2 charge read +0.76 mV on channel A. The results then showed the two modes up to 1.1 mV apart, which no run had shown.

The bench now reads INT1's charge a frame from V1 and VO: V1's change over a frame less the C3 term, with C3's share fitted on the difference of the two runs. The mean of that charge over the 15 frames still read channel A at -3.86 steps at tt, and the frames drifted from -107 to -137 uV. The switches' charge moves with the level that C3 holds: fitted as a constant plus a term in the square of the held VO, channel A read -3.40 steps with every frame within 5 uV, and the square term was -305 uV a frame per V^2 (B -291, C -333, D -438). The bench prints the constant as `charge_X_steps` and the square term beside it. The whole circuit at zero input, fitted with a free natural response, had read -3.34 steps on A.
