* Switch driver, one tap

.subckt driver_single in e eb vdd vss
xn1 eb in vss vss sg13_hv_nmos w=1u l=0.45u
xp1 eb in vdd vdd sg13_hv_pmos w=2u l=0.4u
xn2 e eb vss vss sg13_hv_nmos w=2u l=0.45u
xp2 e eb vdd vdd sg13_hv_pmos w=4u l=0.4u
.ends driver_single
