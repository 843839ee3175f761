# Centre gain lost on the extracted core

With the first drawn core, the step bench read every channel 0.5 to 0.7 dB low at its nominal centre and 6% wide (0.596 dB worst at tt, 0.686 dB at fast) against 0.096 dB in the first cut. A loss of gain with a matching gain of bandwidth is what more damping does: the centre gain goes as k1/k4 and the bandwidth as k4, so an effective k4 about 7% high fits both.

The same bench at tt with the schematic core (`signoff sim --schematic`) read 0.096 dB, 0.36% of centre error and 0.72% of bandwidth error, so the layout was the cause. The extraction held 7.7 fF from out to x. The clamp shorts out to x at the start of every slot, so this capacitor is empty when a channel connects and must then be charged to the channel's output from the channel's own capacitor. Each connection loses 7.7 fF / 4 pF, 0.2% of the channel's state, in each of the two integrators, which adds about 0.004 a frame to k4 (0.078).

The stubs of x and out ran side by side for about 40 um from the clamp up to the channel. The layout script now puts a vss guard stub between x and every stub that moves (`doc/integrator_layout.md`), and out couples 0.95 fF to x. On that layout the step bench at tt read 0.114 dB, 0.58% and 0.61% (`signoff sim` in the work tree, extracted core).

The same guards took the early switches' gate lines off the top plates (about 5 fF each before, 0.17 and 0.25 fF now). The normal-mode output offset at zero trim moved from +17.1 mV to -10.7 mV on channel A at tt, so a fixed charge of about 1.4 fC a frame still reaches INT1's summing node from the extracted core against the schematic's 0.3 mV. Its source was the late switches' and the clamp's gate lines beside out, now guarded as well (`doc/notes/out-coupling-offset.md`).
