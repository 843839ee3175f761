* Level shifter, 1.2 V to 3.3 V

.subckt level_up in out outb vddd vdd vss
* Input inverter on the logic supply
* Thin-oxide devices, as in the logic: thick-oxide ones at 1.2 V were both off in the middle of
* the input swing, which left inb floating and stopped the whole-circuit runs at logic edges
xni inb in vss vss sg13_lv_nmos w=0.5u l=0.13u
xpi inb in vddd vddd sg13_lv_pmos w=1u l=0.13u

* Cross-coupled pair
* Wide input devices against long, narrow loads so that the pull-down wins at 1.08 V, -40 C
xn1 outb in vss vss sg13_hv_nmos w=3u l=0.45u
xn2 out inb vss vss sg13_hv_nmos w=3u l=0.45u
xp1 outb out vdd vdd sg13_hv_pmos w=0.5u l=1u
xp2 out outb vdd vdd sg13_hv_pmos w=0.5u l=1u
cw1 out vss 2f
cw2 outb vss 2f
.ends level_up
