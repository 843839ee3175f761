Level shifter and driver at the logic supply

* Drive one shifter and one driver from a logic edge of 2 ns, loaded like a channel's switches
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vin in 0 pulse(0 {vddd} 100n 2n 2n 500n 1u)
xlu in h hb vddd vdd 0 level_up
xdr h e eb l lb vdd 0 driver

* Load each tap with the gates of eight 2u/4u switches and their wires
cle e 0 60f
cleb eb 0 60f
cll l 0 60f
cllb lb 0 60f

.tran 0.1n 1.2u

* Take the delays at half supply and the levels long after each edge
.meas tran rise_e trig v(in) val='vddd/2' rise=1 targ v(e) val='vdd/2' rise=1
.meas tran rise_l trig v(in) val='vddd/2' rise=1 targ v(l) val='vdd/2' rise=1
.meas tran fall_e trig v(in) val='vddd/2' fall=1 targ v(e) val='vdd/2' fall=1
.meas tran fall_l trig v(in) val='vddd/2' fall=1 targ v(l) val='vdd/2' fall=1
.meas tran high_l find v(l) at=550n
.meas tran low_l find v(l) at=1.1u
.meas tran delay_ns param='1e9 * max(max(rise_e, rise_l), max(fall_e, fall_l))'
.meas tran lead_ns param='1e9 * (fall_l - fall_e)'
.meas tran swing_v param='high_l - low_l'
.end
