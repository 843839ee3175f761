# Settling bench that can fail

The first settling bench took each final value from the waveform at the end of a normal 15-clock phase and searched for the last exit from the 1 mV band only up to that instant, so its figure could never exceed about 0.94 us. Its INT2 window also ended after C3 sampled VO, so INT2's figure was that sampling kick and not the step. Both chips shared their board references, so memory carried through VAG cancelled in their difference, and nothing checked the size of the step.

The bench now stretches channel A's P1 and P2 to 48 clocks (3 us) in a settling pair of chips, one stepping by +1 V and one by -1 V. The final value is read two nanoseconds before the edge that ends each window: clamp 2 opening for INT1, and slot A falling (C3A's sampling edge) for INT2, so the INT2 window closes before that kick. The figure is the last time the error leaves 0.1% of the step, counted from the bus edge that starts the phase, and the error 1 us after that edge is printed beside it. A second pair of chips runs slots A and B with the logic's own timing for the memory rows, because a stretched phase would also stretch the clamp that the memory crosses. Every chip has its own references and input resistors.

The step is measured from the integrator's clamp level, read before its clamp opens, because each amplifier is open loop between its clamp's release and its channel's edge (one clock for INT1, two for INT2) and drifts by several millivolts there. Reading the rest level just before the channel's edge made INT2's falling step read -1.015 V, outside the 1% tolerance, when the step from the clamp level was -1.0002 V. A step outside 1 V +/- 1% makes the post script fail with no figures printed. INT2's preload is 1 + k4 - k2 = 0.9957 V, because in P2 C2A adds k2 times channel A's 1 V on V1 and C4 takes k4 of VO.

The first bench's step arrived as 0.89 V at the fast corner because its operating point failed there (dynamic gmin stepping, true gmin stepping and source stepping all failed) and ngspice started from a transient op instead. The transient op ramps the sources and left channel A's capacitor at 0.90 V rather than its 1 V preload, and VAG at 1.480 V, still charging through 50 ohm and 100 nF. The rewritten bench holds every control at its safe level at time zero, so both amplifiers are clamped and every switch node has a defined level, and its operating point converges at tt, slow and fast by dynamic gmin stepping. The post script now fails a run whose log shows a transient op, and the step check catches a preload that arrives wrong for any other reason.
