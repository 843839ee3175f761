# Integrator core layout

The integrator core (`cells/integrator.sp` with `cells/ota.sp` and `cells/tgate.sp`) is drawn by `layout/integrator.py`. Every device is the kit's own PCell, made one at a time by KLayout (`layout/pcell.py`), then placed and wired with gdstk. Run `make layout` to write `build/layout/integrator.gds` and the LVS netlist `build/layout/integrator_lvs.sp`, and `make layout_png` to redraw the picture below.

![Integrator core](integrator_layout.png)

## Floorplan

The NMOS row sits on a substrate tie at the bottom, and the PMOS row above it shares one NWell with an NWell tie along its top. Above both rows runs a channel of Metal4 tracks, one for each net, and every device terminal reaches its track through a vertical stub (Metal5 from the NMOS row, Metal3 from the PMOS row). The capacitors sit above the channel.

The four 10 pF integrating capacitors form a 2x2 array with A and C on one diagonal and B and D on the other. One MIM may not exceed 5625 um2, so each is drawn as two 57.7 um squares stacked 2 um apart, with the bottom plates joined on Metal5 and the top plates by four TopMetal1 straps, and `cells/integrator.sp` gives it as one 197 x 33.8 um device of the same area and perimeter, which netgen matches to the two halves. A cross of Metal5 and TopMetal1 tied to vss runs between them, with strips of both metals outside the lower pair, where the upper pair's leads pass. The two Miller capacitors of the amplifier (10.3 pF each, drawn as two halves the same way) sit to the right.

Each channel's three switches sit below that channel's leads, between guard stubs of vss and vdd, and each plate's track runs between two vss tracks. The stubs of one device run side by side for about 40 um up to the channel, so x and every top plate keep a vss stub between themselves and any stub that moves: the early switch's stubs run gate, vss, top plate, vss, x, the late switch's gate, vss, bottom plate, vss, out, and the clamp's gate, vss, out, vss, x. The input pair is one 56-finger device interdigitated in groups of AABBBBAA around shared sources, so that both halves have the same centroid. Each matched pair of the mirrors and folding sources (xtop, xcp, xcn, xbot) stands side by side in the same orientation.

## Ports

Every port is labelled on its Metal4 track.

| Ports | Use |
|---|---|
| x, out, vag | inverting input, output and non-inverting input of the amplifier |
| ea, eab, eb, ebb, ec, ecb, ed, edb | early switch gates between x and each capacitor's top plate |
| la, lab, lb, lbb, lc, lcb, ld, ldb | late switch gates between each bottom plate and out |
| clamp, clampb, rst, rstb | CDS clamp from out to x, and the reset across every capacitor |
| vbn, vbp, vbcn, vbcp | bias from the bias cell |
| vdd, vss | supplies |

## Checks

`signoff/integrator.toml` holds the core's DRC, LVS and the row `core_settle` on the extracted netlist. `signoff extract signoff/integrator.toml integrator` runs LVS alone and writes `build/extracted/integrator.spice` in a few seconds. `python3 layout/coupling.py` prints the extracted capacitance between the plates of every two channels from that netlist.

The bench `benches/core.sp` holds the extracted core with the bias cell, the output pin (500 ohm into 4 pF) and channel D's C3 sampling the output. The clamp, the reset and a 5 pF sampling capacitor on x are switched by the project's drivers behind level shifters. Channel A stays connected, and the sampling capacitor's bottom plate falls from 2.5 V to 0.5 V, which integrates a 1 V step onto CI. `benches/core_post.py` reads the output over 3 us after the switching edge and prints the last exit from the 1 mV band (`settle_us`), the error 1 us after the edge (`err_1us_mv`) and the step itself (`step_v`). It fails when the step is outside 1 V +/- 1%.

## Results

The figures below come from `signoff run signoff/integrator.toml` in the CI run on a clean clone of d1084ca, on the extracted core (Magic, capacitance only), with the capacitors 2.5 times those of the first cut (`doc/notes/noise-estimate.md`).

| Check or figure | tt (3.3 V, 27 C) | slow (ss, 3.0 V, -40 C) | fast (ff, 3.6 V, 85 C) |
|---|---|---|---|
| DRC (kit's KLayout deck, density and antennas not run) | 0 errors | | |
| LVS (Magic and netgen) | match | | |
| `core.settle_us`, limit 1 us | 0.280 | 0.373 | 0.235 |

On the first cut (4 pF) the same bench read 0.330, 0.430 and 0.252 us. The extracted netlist holds almost no capacitance between the plates of two different channels, because the extractor's fringe ends at the shields; `make layout` measures that coupling with a field solve across the shields (`doc/notes/coupling.md`). No mismatch run was simulated on the core. The crossings of the corner ranges are in `doc/crossings.md`.

The guards below were drawn on the first cut and kept at the new sizes; their figures are of the first cut. The clamp's gate stubs first ran beside its x stub, which put 9 fC into every channel's capacitor each frame. Without the guard stubs, x then still took 7.7 fF from out and 5.5 fF from the reset line, and each top plate about 5 fF from each gate line of its early switch. Out to x is a loss that the clamp discharges every slot, and it cost every channel 0.6 dB of centre gain in the whole circuit (`doc/notes/centre-gain.md`). With the guards, out couples 0.95 fF to x, the reset lines 0.1 fF, and each early switch's gate lines 0.17 and 0.25 fF to its top plate. The late switches' and the clamp's gate lines first coupled 5.7 fF each to out against 3.0 fF for their complements, which left about 0.9 fC in every channel each slot; with out between vss stubs they couple 0.19 to 0.28 fF, and each bottom plate 0.8 fF to out instead of 8.6 fF. x carries 117 fF, out 77 fF and each top plate about 51 fF to vss, which the core's settling absorbs. For the whole-circuit benches, `layout/merge_fingers.py` joins the extraction's 104 transistors (one for each finger) into the schematic's 47 devices with the same total widths, junction areas and finger counts, and keeps every extracted capacitor; `make layout` writes that netlist, and `signoff/blume.toml` names it as the integrator's extraction.
