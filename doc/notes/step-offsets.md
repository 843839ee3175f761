# Step fit read offsets as gain

With one +0.5 V step, the fit put channel A's centre at 1380 Hz and its gain error at 2.9 dB, and channel B's centre at 1677 Hz. The constant charge that every frame adds to INT2 enters the recurrence exactly like the input step, and INT1's constant charge starts a slow response at the reset release. On the low channels, whose k2k3 is small, both read as gain and damping over 16 frames.

The `step` bench now runs a +0.5 V and a -0.5 V step and fits half their difference, which cancels both charges. Channel A then reads 1000 Hz at tt.
