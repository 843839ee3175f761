* Power-on hold of the 3.3 V controls while the 1.2 V logic supply is low

.subckt por vddd por vdd vss
* Detect the logic supply: the wide device pulls pg low from about 0.7 V of vddd, and at 1.08 V,
* -40 C it still sinks several times the load's current
xdet pg vddd vss vss sg13_hv_nmos w=4u l=0.45u
* Weak, long load: about 1.5 uA at 3.3 V, the only static current of the cell
xload pg vss vdd vdd sg13_hv_pmos w=0.3u l=20u
* Square up pg into por, high while the logic supply is low
xn1 pgb pg vss vss sg13_hv_nmos w=1u l=0.45u
xp1 pgb pg vdd vdd sg13_hv_pmos w=2u l=0.4u
xn2 por pgb vss vss sg13_hv_nmos w=1u l=0.45u
xp2 por pgb vdd vdd sg13_hv_pmos w=2u l=0.4u
cw1 por vss 2f
.ends por
