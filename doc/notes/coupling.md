# Coupling between the channels' capacitors

The four integrating capacitors (cap_cmim, 10 pF, each drawn as two 57.7 um squares stacked 2 um apart) form a 2 x 2 array with channels A and C on one diagonal and B and D on the other. They are placed 8 um apart, and a grounded strip 2 um wide on Metal5 and TopMetal1 runs along the middle of each gap. Each top plate is the MIM with TopMetal1 over it (0.03 um beyond the MIM), and each bottom plate is Metal5 (0.6 um beyond the MIM). The shield's TopMetal1 is level with the top plates' TopMetal1, so the field from one top plate can still reach its neighbour over the shield, through the oxide, the passivation and the air above.

## Method

`make layout` (or `make coupling` alone) runs `layout/measure_coupling.py` on `build/layout/integrator.gds` and writes `build/layout/integrator_coupling.json`. Two figures are made for every pair of channels.

Magic extracts capacitance only from a flattened copy of the core whose plates carry labels named by their place in the array. The halo is the capacitor pitch rounded up (126 um now, 60 um on the first core), so that every plate edge sees the whole of its neighbour. Each channel's plates are identified through its switches (the early switch joins x to the top plate, the late switch joins out to the bottom plate), and the two nets must be one cap_cmim's terminals.

A two-dimensional field solve is run across the column gap and the row gap, with and without the shield. Heights come from the kit's typical ITF file, and the MIM's dielectric (0.04 um) and plate (0.15 um) from the kit's KLayout cross-section script. Plate widths, the gap and the shield strips are read from the GDS. The substrate and the shield are grounded, and the coupling per um is multiplied by the facing length of the Metal5 plates (the stack's height across a column gap, a square's width across a row gap).

| Conductor | Bottom (um) | Top (um) |
|---|---|---|
| Metal5 (bottom plate, shield) | 5.49 | 5.98 |
| MIM (top plate) | 6.02 | 6.17 |
| TopMetal1 (top plate, shield) | 6.83 | 8.83 |

The passivation ends at 15.03 um, and air is assumed above it, as in the ITF file.

## Results

On the core as drawn now, with each 10 pF capacitor two stacked 57.7 um halves, from `make layout` in the CI run on a clean clone of d1084ca (typical ITF stack, Magic 8.3.629, a 126 um halo):

| Pair | Gap | Magic (fF) | Field solve (fF) | Without shield (fF) | Field solve / CI |
|---|---|---|---|---|---|
| A-B | column | 0.000 | 1.529 | 4.528 | 1.53e-4 |
| A-D | row | 0.009 | 0.868 | 2.363 | 0.87e-4 |
| B-C | row | 0.006 | 0.868 | 2.363 | 0.87e-4 |
| C-D | column | 0.005 | 1.529 | 4.528 | 1.53e-4 |
| A-C | diagonal | 0.000 | not solved | not solved | |
| B-D | diagonal | 0.000 | not solved | not solved | |

The column gaps face along the stacked halves, 117.4 um, so they carry the most. The model uses 1.529 fF and reads -74.77, -75.86 and -73.50 dB of crosstalk at tt, slow and fast, and -65.88, -66.75 and -64.92 dB with the unshielded 4.528 fF, against the -55 dB limit.

On the first design (4 pF, one 51.6 um square each, `make coupling` on the work tree of aa242b6) the side-by-side pairs read 0.710 fF (1.78e-4 of CI) with the shield and 2.114 fF without. Of the 0.710 fF, 0.641 fF was between the two top plates, 0.043 fF between the bottom plates and 0.013 fF each way between a top and a bottom plate. The model then read -73.87, -74.61 and -72.97 dB at tt, slow and fast (`signoff sim -j 3 --out build/model_before signoff/blume.toml model --samples 0`).

Magic finds almost nothing because its sidewall capacitance reaches only the nearest facing edge, which is the shield, and its fringe to another layer ends at the first shape it meets. The few aF that it reports come from the leads. In a single run on a copy of the first core with the shield strips removed, Magic read 1.48 fF for each side-by-side pair at the same halo, against 2.11 fF from the solve. The two methods agree without a shield, and only the solve can see the field that passes over it. The architecture's crosstalk budget allows 0.08 fF per 4 pF CI, so the figure used is several times that line, and the crosstalk row still holds with 18 dB of margin.

## Reading the figures

`coupling.figures()` in `layout/coupling.py` returns the figure used in F, a label that says where it came from, and the unshielded bound in F. It reads `build/layout/integrator_coupling.json` and stops with an error when the file is missing or holds no side-by-side pair. The record also holds every pair's four plate-to-plate parts from both methods, the halo, Magic's version and the heights used.

## Accuracy and limits

On two coplanar strips 0.1 um thick, the solver came within 3% of the conformal-map result for thin strips. Halving the finest mesh step moved the totals by less than 0.2%, and a domain reaching 1000 um instead of 300 um beyond the plates moved them by 0.5%.

The solve is two-dimensional, so the ends of each gap and the crossing of the shields are left out, and the diagonal pairs are taken from Magic alone. The MIM vias are not drawn in the cross-section, since they lie inside the capacitor.

The over-the-shield path depends on what covers the die. With a moulding compound of relative permittivity 4 above the passivation instead of air, the same solve gives 1.29 fF with the shield and 2.69 fF without it.

## Run time

`make coupling` took 11 to 12 s (9 s of user and 3 s of system CPU). Magic's flat extraction takes under a second at any halo up to 80 um, most of it reading the GDS. The hierarchical extraction grew with the square of the halo (3.8 s at 12 um, 7.3 s at 20 um, 29 s at 40 um), which is why the core is flattened first. The field solve takes most of the rest, four solves for each distinct cross-section, and the two gaps share their solves when they are alike.

For the planned 8 pF capacitors (about 73 um a side), the halo becomes about 81 um and Magic's time stays near a second. The solve's mesh grows by a few coarse cells. A cross-section widened to 73 um plates took about the same time and gave 1.06 fF with the shield (1.3e-4 of 8 pF) and 3.04 fF without it.
