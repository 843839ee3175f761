* Level shifter, 3.3 V to 1.2 V

.subckt level_down in out vddd vdd vss
* Thick-oxide input stage on the logic supply takes the 3.3 V swing
xn1 mid in vss vss sg13_hv_nmos w=1u l=0.45u
xp1 mid in vddd vddd sg13_hv_pmos w=2u l=0.4u
* Output inverter of thin-oxide devices, as in the logic it drives
xn2 out mid vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 out mid vddd vddd sg13_lv_pmos w=1u l=0.13u
cw1 mid vss 2f
.ends level_down
