* Trim bus, bottom plates of the four DACs

.subckt trim_bus d0 d1 d2 d3 d4 b0 b1 b2 b3 b4 vtrp vtrn vddd vdd vss
* Shift the logic's bus to 3.3 V
xlu0 d0 h0 hb0 vddd vdd vss level_up
xlu1 d1 h1 hb1 vddd vdd vss level_up
xlu2 d2 h2 hb2 vddd vdd vss level_up
xlu3 d3 h3 hb3 vddd vdd vss level_up
xlu4 d4 h4 hb4 vddd vdd vss level_up

* Put VTRN on a line while its control is high
* Each line carries the bottom plates of all four DACs, up to 0.66 pF on b3: 1u/2u settles it in
* a few ns with at least 1.5 V of drive at mid-rail
xn0 b0 h0 vtrn vss sg13_hv_nmos w=1u l=0.45u
xp0 b0 h0 vtrp vdd sg13_hv_pmos w=2u l=0.4u
xn1 b1 h1 vtrn vss sg13_hv_nmos w=1u l=0.45u
xp1 b1 h1 vtrp vdd sg13_hv_pmos w=2u l=0.4u
xn2 b2 h2 vtrn vss sg13_hv_nmos w=1u l=0.45u
xp2 b2 h2 vtrp vdd sg13_hv_pmos w=2u l=0.4u
xn3 b3 h3 vtrn vss sg13_hv_nmos w=1u l=0.45u
xp3 b3 h3 vtrp vdd sg13_hv_pmos w=2u l=0.4u
xn4 b4 h4 vtrn vss sg13_hv_nmos w=1u l=0.45u
xp4 b4 h4 vtrp vdd sg13_hv_pmos w=2u l=0.4u

* Wire loads of the bus across the four DACs
cw0 b0 vss 5f
cw1 b1 vss 5f
cw2 b2 vss 5f
cw3 b3 vss 5f
cw4 b4 vss 5f
.ends trim_bus
