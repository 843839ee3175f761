* Blume integrator settling and memory across the clamp
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/branches.sp
.include $ROOT/cells/trim_dac.sp
.include $ROOT/cells/blume.sp

* Supplies and board references through 50 ohm with 100 nF
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vag_src vag_s 0 1.5
rag vag_s vag 50
cag vag 0 100n
vtrp_src vtrp_s 0 1.5125
rtrp vtrp_s vtrp 50
ctrp vtrp 0 100n
vtrn_src vtrn_s 0 1.4875
rtrn vtrn_s vtrn 50
ctrn vtrn 0 100n
rin_a vag in_a 1k
rin_b vag in_b 1k
rin_c vag in_c 1k
rin_d vag in_d 1k

* Control bus at logic levels: both amplifiers clamped from the start, so that the operating
* point is a closed loop, then slot A from 1.1 us
* The real level shifters and drivers inside the chip make the switch edges
v_p1_a p1_a 0 pulse(0 {vddd} 1100.0n 0.3n 0.3n 937.5n 8000n)
v_p2_a p2_a 0 pulse(0 {vddd} 2100.0n 0.3n 0.3n 937.5n 8000n)
v_slot_a slot_a 0 pulse(0 {vddd} 1100.0n 0.3n 0.3n 1875.0n 8000n)
v_p1_b p1_b 0 pulse(0 {vddd} 3100.0n 0.3n 0.3n 937.5n 8000n)
v_p2_b p2_b 0 pulse(0 {vddd} 4100.0n 0.3n 0.3n 937.5n 8000n)
v_slot_b slot_b 0 pulse(0 {vddd} 3100.0n 0.3n 0.3n 1875.0n 8000n)
v_p1_c p1_c 0 pulse(0 {vddd} 5100.0n 0.3n 0.3n 937.5n 8000n)
v_p2_c p2_c 0 pulse(0 {vddd} 6100.0n 0.3n 0.3n 937.5n 8000n)
v_slot_c slot_c 0 pulse(0 {vddd} 5100.0n 0.3n 0.3n 1875.0n 8000n)
v_p1_d p1_d 0 pulse(0 {vddd} 7100.0n 0.3n 0.3n 937.5n 8000n)
v_p2_d p2_d 0 pulse(0 {vddd} 8100.0n 0.3n 0.3n 937.5n 8000n)
v_slot_d slot_d 0 pulse(0 {vddd} 7100.0n 0.3n 0.3n 1875.0n 8000n)
v_clamp1 clamp1 0 pwl(0 {vddd} 1037.5n {vddd} 1037.8n 0 2100n 0 2100.3n {vddd} 3037.5n {vddd} 3037.8n 0 4100n 0 4100.3n {vddd} 5037.5n {vddd} 5037.8n 0)
v_clamp2 clamp2 0 pwl(0 {vddd} 1975n {vddd} 1975.3n 0 3100n 0 3100.3n {vddd} 3975n {vddd} 3975.3n 0)
v_cal cal 0 0
v_reset_ci reset_ci 0 0
v_rd_a rd_a 0 0
v_rd_b rd_b 0 0
v_rd_c rd_c 0 0
v_rd_d rd_d 0 0
v_prst prst 0 0
v_latch latch 0 0
v_dac_a0 dac_a0 0 0
v_dac_a1 dac_a1 0 0
v_dac_a2 dac_a2 0 0
v_dac_a3 dac_a3 0 0
v_dac_a4 dac_a4 0 0
v_dac_b0 dac_b0 0 0
v_dac_b1 dac_b1 0 0
v_dac_b2 dac_b2 0 0
v_dac_b3 dac_b3 0 0
v_dac_b4 dac_b4 0 0
v_dac_c0 dac_c0 0 0
v_dac_c1 dac_c1 0 0
v_dac_c2 dac_c2 0 0
v_dac_c3 dac_c3 0 0
v_dac_c4 dac_c4 0 0
v_dac_d0 dac_d0 0 0
v_dac_d1 dac_d1 0 0
v_dac_d2 dac_d2 0 0
v_dac_d3 dac_d3 0 0
v_dac_d4 dac_d4 0 0

* Two chips: channel A preloaded to +1 V in one and to -1 V in the other, channel B at zero in both
xup in_a in_b in_c in_d vag vtrp vtrn out_up cmp_up cal reset_ci clamp1 clamp2 p1_a p1_b p1_c p1_d p2_a p2_b p2_c p2_d slot_a slot_b slot_c slot_d rd_a rd_b rd_c rd_d prst latch dac_a0 dac_a1 dac_a2 dac_a3 dac_a4 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_c0 dac_c1 dac_c2 dac_c3 dac_c4 dac_d0 dac_d1 dac_d2 dac_d3 dac_d4 vdd vddd 0 blume
xdn in_a in_b in_c in_d vag vtrp vtrn out_dn cmp_dn cal reset_ci clamp1 clamp2 p1_a p1_b p1_c p1_d p2_a p2_b p2_c p2_d slot_a slot_b slot_c slot_d rd_a rd_b rd_c rd_d prst latch dac_a0 dac_a1 dac_a2 dac_a3 dac_a4 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_c0 dac_c1 dac_c2 dac_c3 dac_c4 dac_d0 dac_d1 dac_d2 dac_d3 dac_d4 vdd vddd 0 blume
rpin_up out_up pin_up 500
cpin_up pin_up 0 4p
rpin_dn out_dn pin_dn 500
cpin_dn pin_dn 0 4p
.ic v(xup.xint1.xa)=1.5 v(xup.xint1.ya)=2.5 v(xdn.xint1.xa)=1.5 v(xdn.xint1.ya)=0.5
.ic v(xup.xint2.xa)=1.5 v(xup.xint2.ya)=2.5 v(xdn.xint2.xa)=1.5 v(xdn.xint2.ya)=0.5
.ic v(xup.xint1.xb)=1.5 v(xup.xint1.yb)=1.5 v(xdn.xint1.xb)=1.5 v(xdn.xint1.yb)=1.5
.ic v(xup.xint2.xb)=1.5 v(xup.xint2.yb)=1.5 v(xdn.xint2.xb)=1.5 v(xdn.xint2.yb)=1.5

* Start every hold node at analog ground, as after a reset
.ic v(xup.v1)=1.5 v(xup.x1)=1.5 v(out_up)=1.5 v(xup.x2)=1.5 v(xup.xbr.c1a)=1.5 v(xup.xbr.c4a)=1.5 v(xup.xbr.vos)=1.5 v(xup.xbr.v1s)=1.5 v(xup.xbr.vsel)=1.5 v(xup.xbr.c2ta)=1.5 v(xup.xbr.c2ba)=1.5 v(xup.xbr.c3ta)=1.5 v(xup.xbr.c3ba)=1.5 v(xup.xbr.c3ma)=1.5 v(xup.xdac_a.top)=1.5 v(xup.xbr.c2tb)=1.5 v(xup.xbr.c2bb)=1.5 v(xup.xbr.c3tb)=1.5 v(xup.xbr.c3bb)=1.5 v(xup.xbr.c3mb)=1.5 v(xup.xdac_b.top)=1.5 v(xup.xbr.c2tc)=1.5 v(xup.xbr.c2bc)=1.5 v(xup.xbr.c3tc)=1.5 v(xup.xbr.c3bc)=1.5 v(xup.xbr.c3mc)=1.5 v(xup.xdac_c.top)=1.5 v(xup.xbr.c2td)=1.5 v(xup.xbr.c2bd)=1.5 v(xup.xbr.c3td)=1.5 v(xup.xbr.c3bd)=1.5 v(xup.xbr.c3md)=1.5 v(xup.xdac_d.top)=1.5
.ic v(xdn.v1)=1.5 v(xdn.x1)=1.5 v(out_dn)=1.5 v(xdn.x2)=1.5 v(xdn.xbr.c1a)=1.5 v(xdn.xbr.c4a)=1.5 v(xdn.xbr.vos)=1.5 v(xdn.xbr.v1s)=1.5 v(xdn.xbr.vsel)=1.5 v(xdn.xbr.c2ta)=1.5 v(xdn.xbr.c2ba)=1.5 v(xdn.xbr.c3ta)=1.5 v(xdn.xbr.c3ba)=1.5 v(xdn.xbr.c3ma)=1.5 v(xdn.xdac_a.top)=1.5 v(xdn.xbr.c2tb)=1.5 v(xdn.xbr.c2bb)=1.5 v(xdn.xbr.c3tb)=1.5 v(xdn.xbr.c3bb)=1.5 v(xdn.xbr.c3mb)=1.5 v(xdn.xdac_b.top)=1.5 v(xdn.xbr.c2tc)=1.5 v(xdn.xbr.c2bc)=1.5 v(xdn.xbr.c3tc)=1.5 v(xdn.xbr.c3bc)=1.5 v(xdn.xbr.c3mc)=1.5 v(xdn.xdac_c.top)=1.5 v(xdn.xbr.c2td)=1.5 v(xdn.xbr.c2bd)=1.5 v(xdn.xbr.c3td)=1.5 v(xdn.xbr.c3bd)=1.5 v(xdn.xbr.c3md)=1.5 v(xdn.xdac_d.top)=1.5

* The operating point of two whole chips fails at the fast corner with reltol=1e-4; the 5 ns
* step limit keeps the settling waveform accurate at reltol=1e-3
.options reltol=1e-3
.tran 2n 5.1u 0 5n
.save v(xup.v1) v(out_up) v(xdn.v1) v(out_dn)

.control
run

* Settling of a 1 V step: P1 of A for INT1, P2 of A for INT2
meas tran v1_final find v(xup.v1) at=2.035u
meas tran vo_final find v(out_up) at=3.035u
* Take the last time each error leaves the 1 mV band, from whichever side it approaches
let v1_error = abs(v(xup.v1) - v1_final)
let vo_error = abs(v(out_up) - vo_final)
meas tran v1_last when v1_error=1m cross=last from=1.1u to=2.035u
meas tran vo_last when vo_error=1m cross=last from=2.1u to=3.035u

* Memory of A in B across the clamp
meas tran v1a_dn find v(xdn.v1) at=2.035u
meas tran v1b_up find v(xup.v1) at=4.035u
meas tran v1b_dn find v(xdn.v1) at=4.035u
meas tran vob_up find v(out_up) at=5.035u
meas tran vob_dn find v(out_dn) at=5.035u

let int1_us = (v1_last - 1.1u) * 1e6
let int2_us = (vo_last - 2.1u) * 1e6
let mem_int1_db = 20 * log10(abs(v1b_up - v1b_dn) / 2 + 1e-9)
let mem_int2_db = 20 * log10(abs(vob_up - vob_dn) / 2 + 1e-9)
print int1_us int2_us mem_int1_db mem_int2_db
.endc
.end
