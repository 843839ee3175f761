# Integrator core layout

Six problems came up while the core was drawn and extracted.

The first layout shorted channel A's top plate to vss. A lead that comes down from a capacitor is moved sideways until no Metal5 stub from the device rows runs there, and A's lead was moved onto the Metal5 shield beside channel D. Leads in the left corridor now move away from the array, and the shields reach the channel through a TopMetal1 bridge, so that no Metal5 bridge can cross a lead.

LVS refused the schematic, because the cell files carry the estimated wire loads as ideal capacitors. `make layout` now writes `build/layout/integrator_lvs.sp` from the three cell files with those capacitors removed, and signoff compares the layout with that copy.

The extracted core put 2.6 fF between channel C's top plate and channel B's bottom plate, and about 0.13 fF between every other pair of B, C and D. The Metal5 stubs of neighbouring switches of two channels ran side by side up to the channel, and each plate's stubs crossed the other plates' tracks. Each channel's switches now sit below its own capacitor's leads, between vss (NMOS) and vdd (PMOS) guard stubs, and each plate's track runs between two vss tracks. Magic then extracts no capacitance at all between the plates of two channels.

The core bench's 1 V step came out 0.8% low, close to the 1% limit of the bench, because the extracted CI carries about 22 fF of fringe between its plates beside the cap_cmim device. The bench's sampling capacitor is now 0.6% over half of CI, and the step read 0.997 to 0.999 V at the three corners (1.000 to 1.001 V in CI on 86fd983).

The guard stubs beside x and the top plates took many Metal5 places in the device rows, and channel C's top-plate lead was moved 23 um to the right, past the edge of its capacitor, so that it no longer touched the plate (LVS: one net too many). A lead from a capacitor now takes the nearest free place on either side, and the script stops if none lies within reach.

Each late switch ran its gate stubs beside its out stub, and so did the clamp. Out is open loop from a channel's early edge until the clamp closes, and each late or clamp gate line coupled 5.7 fF to out against 3.0 fF for its complement, so every switch edge moved about 9 fC on out and part of it stayed on the channel being connected or left. The late switches' stubs now run gate, vss, bottom plate, vss, out, and the clamp's gate, vss, out, vss, x (`doc/notes/out-coupling-offset.md`).
