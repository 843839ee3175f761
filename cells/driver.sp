* Switch driver with early and late taps

.subckt driver in e eb l lb vdd vss
* Early tap
xn1 eb in vss vss sg13_hv_nmos w=1u l=0.45u
xp1 eb in vdd vdd sg13_hv_pmos w=2u l=0.4u
xn2 e eb vss vss sg13_hv_nmos w=2u l=0.45u
xp2 e eb vdd vdd sg13_hv_pmos w=4u l=0.4u

* Late tap
* Long, narrow devices into the wire load set the 10 ns delay that keeps sampling bottom-plate
xn3 d eb vss vss sg13_hv_nmos w=0.3u l=8u
xp3 d eb vdd vdd sg13_hv_pmos w=0.3u l=2u
xn4 lb d vss vss sg13_hv_nmos w=1u l=0.45u
xp4 lb d vdd vdd sg13_hv_pmos w=2u l=0.4u
xn5 l lb vss vss sg13_hv_nmos w=2u l=0.45u
xp5 l lb vdd vdd sg13_hv_pmos w=4u l=0.4u
xcd d vss cap_cmim w=6u l=6u
cw1 d vss 2f
.ends driver
