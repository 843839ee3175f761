# Power-up with the logic supply late

All-low logic outputs are the safe state (both integrators reset and clamped), but only while the 1.2 V logic supply is up. With 3.3 V up first, both input devices of every cross-coupled level shifter are off, and each shifter keeps whatever state it powers up in. Without a fix, the `powerup` bench at tt read channel switches A and B both on before the logic supply rose, and once the logic supply failed after a release, the reset and clamp taps stayed off (margin -3.3 V, one run of the deck with the three pull-downs deleted, 1 us ramp).

Fix: `cells/por.sp` detects the logic supply with a wide thick-oxide device against a 1.5 uA load and holds `por` high while it is low. In `cells/controls.sp` three pull-downs on `por` force the reset and both clamp shifters into their safe state, which puts both amplifiers in feedback whatever state the channel switches start in. Each pull-down (1u/0.45u) beats the shifter's 0.5u/1u load by about ten times, and all three are off once the logic supply is up. The channel, slot, read and trim shifters are not forced: with reset and clamps on, their state moves no charge that the logic's reset does not clear.

The `powerup` bench (`benches/powerup.sp`, row `powerup` of `signoff/blume.toml`) ramps 3.3 V in 1 us and in 1 ms, raises the logic supply 10 us later, releases reset and clamps, and then lets the logic supply fail. It reads the reset and clamp taps before the logic supply, after it, after the release and after the failure, and prints the smallest margin between the on and the off taps. With the fix it read the full supply at tt, slow and fast for both ramps (`signoff sim`, schematic of the controls, work tree).

A planted fault in `signoff/blume.toml` (`tests/faults/hold_on_complement.patch`) puts the three pull-downs on the shifters' complementary outputs; on a patched copy of the work tree, `powerup` read -3.3, -3.0 and -3.6 V at tt, slow and fast for both ramps, and CI must see the row fail.
