Blume integrator settling and memory across the clamp

.include $ROOT/cells/branches.sp
.include $ROOT/cells/flip_hold.sp
.include $ROOT/cells/trim_dac.sp
.include $ROOT/cells/trim_bus.sp
.include $ROOT/cells/controls.sp
.include $ROOT/cells/sense.sp
.include $ROOT/cells/blume.sp

.param tc = 62.5n
.param t0 = 500n
.param edge = 1n

* Preload channel A of each integrator
* INT2's step also takes k2 x 1 V from C2A and loses k4 of itself to C4, so its preload is
* 1 + k4 - k2 = 0.9957 V for a step of 1 V
.param preload1 = 1.0
.param preload2 = 0.9957

* Supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vlogic_high logic_high 0 {vddd}
vlogic_low logic_low 0 0

* Board references and inputs of each chip
* Every chip has its own 50 ohm and 100 nF references and 1 kohm inputs, so that memory carried
* through the references does not cancel between the chips
vag_rise vag_rise_s 0 1.5
rag_rise vag_rise_s vag_rise 50
cag_rise vag_rise 0 100n
vtrp_rise vtrp_rise_s 0 1.5125
rtrp_rise vtrp_rise_s vtrp_rise 50
ctrp_rise vtrp_rise 0 100n
vtrn_rise vtrn_rise_s 0 1.4875
rtrn_rise vtrn_rise_s vtrn_rise 50
ctrn_rise vtrn_rise 0 100n
vin_a_rise src_a_rise 0 1.5
rin_a_rise src_a_rise in_a_rise 1k
vin_b_rise src_b_rise 0 1.5
rin_b_rise src_b_rise in_b_rise 1k
vin_c_rise src_c_rise 0 1.5
rin_c_rise src_c_rise in_c_rise 1k
vin_d_rise src_d_rise 0 1.5
rin_d_rise src_d_rise in_d_rise 1k

vag_fall vag_fall_s 0 1.5
rag_fall vag_fall_s vag_fall 50
cag_fall vag_fall 0 100n
vtrp_fall vtrp_fall_s 0 1.5125
rtrp_fall vtrp_fall_s vtrp_fall 50
ctrp_fall vtrp_fall 0 100n
vtrn_fall vtrn_fall_s 0 1.4875
rtrn_fall vtrn_fall_s vtrn_fall 50
ctrn_fall vtrn_fall 0 100n
vin_a_fall src_a_fall 0 1.5
rin_a_fall src_a_fall in_a_fall 1k
vin_b_fall src_b_fall 0 1.5
rin_b_fall src_b_fall in_b_fall 1k
vin_c_fall src_c_fall 0 1.5
rin_c_fall src_c_fall in_c_fall 1k
vin_d_fall src_d_fall 0 1.5
rin_d_fall src_d_fall in_d_fall 1k

vag_up vag_up_s 0 1.5
rag_up vag_up_s vag_up 50
cag_up vag_up 0 100n
vtrp_up vtrp_up_s 0 1.5125
rtrp_up vtrp_up_s vtrp_up 50
ctrp_up vtrp_up 0 100n
vtrn_up vtrn_up_s 0 1.4875
rtrn_up vtrn_up_s vtrn_up 50
ctrn_up vtrn_up 0 100n
vin_a_up src_a_up 0 1.5
rin_a_up src_a_up in_a_up 1k
vin_b_up src_b_up 0 1.5
rin_b_up src_b_up in_b_up 1k
vin_c_up src_c_up 0 1.5
rin_c_up src_c_up in_c_up 1k
vin_d_up src_d_up 0 1.5
rin_d_up src_d_up in_d_up 1k

vag_down vag_down_s 0 1.5
rag_down vag_down_s vag_down 50
cag_down vag_down 0 100n
vtrp_down vtrp_down_s 0 1.5125
rtrp_down vtrp_down_s vtrp_down 50
ctrp_down vtrp_down 0 100n
vtrn_down vtrn_down_s 0 1.4875
rtrn_down vtrn_down_s vtrn_down 50
ctrn_down vtrn_down 0 100n
vin_a_down src_a_down 0 1.5
rin_a_down src_a_down in_a_down 1k
vin_b_down src_b_down 0 1.5
rin_b_down src_b_down in_b_down 1k
vin_c_down src_c_down 0 1.5
rin_c_down src_c_down in_c_down 1k
vin_d_down src_d_down 0 1.5
rin_d_down src_d_down in_d_down 1k

* Control bus of the settling pair
* Channel A's phases last 48 clocks in place of 15, so that each integrator holds its step for
* 3 us. Clamp 2 opens one clock before P1 ends and C3A samples VO when slot A falls, one clock
* before P2 ends, as in operation.
vclamp1_n_s clamp1_n_s 0 pwl(0 0 {t0-tc} 0 {t0-tc+edge} {vddd} {t0+49*tc} {vddd} {t0+49*tc+edge} 0)
vclamp2_n_s clamp2_n_s 0 pwl(0 0 {t0+47*tc} 0 {t0+47*tc+edge} {vddd})
vp1_a_s p1_a_s 0 pwl(0 0 {t0} 0 {t0+edge} {vddd} {t0+48*tc} {vddd} {t0+48*tc+edge} 0)
vp2_a_s p2_a_s 0 pwl(0 0 {t0+49*tc} 0 {t0+49*tc+edge} {vddd} {t0+97*tc} {vddd} {t0+97*tc+edge} 0)
vslot_a_s slot_a_s 0 pwl(0 0 {t0} 0 {t0+edge} {vddd} {t0+96*tc} {vddd} {t0+96*tc+edge} 0)

* Control bus of the memory pair
* Slots A and B with the logic's timing, then both amplifiers clamped
vclamp1_n_m clamp1_n_m 0 pwl(0 0 {t0-tc} 0 {t0-tc+edge} {vddd} {t0+16*tc} {vddd} {t0+16*tc+edge} 0
+ {t0+31*tc} 0 {t0+31*tc+edge} {vddd} {t0+48*tc} {vddd} {t0+48*tc+edge} 0)
vclamp2_n_m clamp2_n_m 0 pwl(0 0 {t0+14*tc} 0 {t0+14*tc+edge} {vddd} {t0+32*tc} {vddd} {t0+32*tc+edge} 0
+ {t0+46*tc} 0 {t0+46*tc+edge} {vddd} {t0+64*tc} {vddd} {t0+64*tc+edge} 0)
vp1_a_m p1_a_m 0 pwl(0 0 {t0} 0 {t0+edge} {vddd} {t0+15*tc} {vddd} {t0+15*tc+edge} 0)
vp2_a_m p2_a_m 0 pwl(0 0 {t0+16*tc} 0 {t0+16*tc+edge} {vddd} {t0+31*tc} {vddd} {t0+31*tc+edge} 0)
vslot_a_m slot_a_m 0 pwl(0 0 {t0} 0 {t0+edge} {vddd} {t0+30*tc} {vddd} {t0+30*tc+edge} 0)
vp1_b_m p1_b_m 0 pwl(0 0 {t0+32*tc} 0 {t0+32*tc+edge} {vddd} {t0+47*tc} {vddd} {t0+47*tc+edge} 0)
vp2_b_m p2_b_m 0 pwl(0 0 {t0+48*tc} 0 {t0+48*tc+edge} {vddd} {t0+63*tc} {vddd} {t0+63*tc+edge} 0)
vslot_b_m slot_b_m 0 pwl(0 0 {t0+32*tc} 0 {t0+32*tc+edge} {vddd} {t0+62*tc} {vddd} {t0+62*tc+edge} 0)

* Settling pair: channel A at +1 V in one chip and -1 V in the other
* Memory pair: the same, followed by channel B at zero
* Every control not listed stays at its safe level, except reset_n, which stays high to keep the
* preload. The output pins drive 500 ohm and 4 pF.
xrise in_a_rise in_b_rise in_c_rise in_d_rise vag_rise vtrp_rise vtrn_rise out_rise cmp_rise
+ logic_low logic_high clamp1_n_s clamp2_n_s p1_a_s logic_low logic_low logic_low p2_a_s logic_low
+ logic_low logic_low slot_a_s logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low vdd vddd 0 blume
rpin_rise out_rise pin_rise 500
cpin_rise pin_rise 0 4p
xfall in_a_fall in_b_fall in_c_fall in_d_fall vag_fall vtrp_fall vtrn_fall out_fall cmp_fall
+ logic_low logic_high clamp1_n_s clamp2_n_s p1_a_s logic_low logic_low logic_low p2_a_s logic_low
+ logic_low logic_low slot_a_s logic_low logic_low logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low vdd vddd 0 blume
rpin_fall out_fall pin_fall 500
cpin_fall pin_fall 0 4p
xup in_a_up in_b_up in_c_up in_d_up vag_up vtrp_up vtrn_up out_up cmp_up
+ logic_low logic_high clamp1_n_m clamp2_n_m p1_a_m p1_b_m logic_low logic_low p2_a_m p2_b_m
+ logic_low logic_low slot_a_m slot_b_m logic_low logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low vdd vddd 0 blume
rpin_up out_up pin_up 500
cpin_up pin_up 0 4p
xdown in_a_down in_b_down in_c_down in_d_down vag_down vtrp_down vtrn_down out_down cmp_down
+ logic_low logic_high clamp1_n_m clamp2_n_m p1_a_m p1_b_m logic_low logic_low p2_a_m p2_b_m
+ logic_low logic_low slot_a_m slot_b_m logic_low logic_low logic_low logic_low logic_low logic_low
+ logic_low logic_low logic_low logic_low logic_low logic_low logic_low vdd vddd 0 blume
rpin_down out_down pin_down 500
cpin_down pin_down 0 4p

* Start every floating plate at analog ground, as after a reset, and channel A at its preload
.ic v(xrise.xint1.xa)=1.5 v(xrise.xint1.ya)={1.5+preload1} v(xrise.xint2.xa)=1.5
+ v(xrise.xint2.ya)={1.5+preload2}
.ic v(xrise.xint1.xb)=1.5 v(xrise.xint1.yb)=1.5 v(xrise.xint1.xc)=1.5 v(xrise.xint1.yc)=1.5
+ v(xrise.xint1.xd)=1.5 v(xrise.xint1.yd)=1.5 v(xrise.xint2.xb)=1.5 v(xrise.xint2.yb)=1.5
+ v(xrise.xint2.xc)=1.5 v(xrise.xint2.yc)=1.5 v(xrise.xint2.xd)=1.5 v(xrise.xint2.yd)=1.5
.ic v(xrise.xbr.vsel)=1.5 v(xrise.xbr.c2ta)=1.5 v(xrise.xbr.c2ba)=1.5 v(xrise.xbr.c2tb)=1.5
+ v(xrise.xbr.c2bb)=1.5 v(xrise.xbr.c2tc)=1.5 v(xrise.xbr.c2bc)=1.5 v(xrise.xbr.c2td)=1.5
+ v(xrise.xbr.c2bd)=1.5
.ic v(xrise.xhold.c3ta)=1.5 v(xrise.xhold.c3ba)=1.5 v(xrise.xhold.c3ma)=1.5 v(xrise.xhold.c3tb)=1.5
+ v(xrise.xhold.c3bb)=1.5 v(xrise.xhold.c3mb)=1.5 v(xrise.xhold.c3tc)=1.5 v(xrise.xhold.c3bc)=1.5
+ v(xrise.xhold.c3mc)=1.5 v(xrise.xhold.c3td)=1.5 v(xrise.xhold.c3bd)=1.5 v(xrise.xhold.c3md)=1.5
+ v(xrise.xdac_a.top)=1.5 v(xrise.xdac_b.top)=1.5 v(xrise.xdac_c.top)=1.5 v(xrise.xdac_d.top)=1.5
.ic v(xrise.xsense.xcmp.xchannel_a.top_p)=1.5 v(xrise.xsense.xcmp.xchannel_a.top_n)=1.5
+ v(xrise.xsense.xcmp.xchannel_a.bot_p)=1.5 v(xrise.xsense.xcmp.xchannel_a.bot_n)=1.5
+ v(xrise.xsense.xcmp.xchannel_b.top_p)=1.5 v(xrise.xsense.xcmp.xchannel_b.top_n)=1.5
+ v(xrise.xsense.xcmp.xchannel_b.bot_p)=1.5 v(xrise.xsense.xcmp.xchannel_b.bot_n)=1.5
+ v(xrise.xsense.xcmp.xchannel_c.top_p)=1.5 v(xrise.xsense.xcmp.xchannel_c.top_n)=1.5
+ v(xrise.xsense.xcmp.xchannel_c.bot_p)=1.5 v(xrise.xsense.xcmp.xchannel_c.bot_n)=1.5
+ v(xrise.xsense.xcmp.xchannel_d.top_p)=1.5 v(xrise.xsense.xcmp.xchannel_d.top_n)=1.5
+ v(xrise.xsense.xcmp.xchannel_d.bot_p)=1.5 v(xrise.xsense.xcmp.xchannel_d.bot_n)=1.5
.ic v(xfall.xint1.xa)=1.5 v(xfall.xint1.ya)={1.5-preload1} v(xfall.xint2.xa)=1.5
+ v(xfall.xint2.ya)={1.5-preload2}
.ic v(xfall.xint1.xb)=1.5 v(xfall.xint1.yb)=1.5 v(xfall.xint1.xc)=1.5 v(xfall.xint1.yc)=1.5
+ v(xfall.xint1.xd)=1.5 v(xfall.xint1.yd)=1.5 v(xfall.xint2.xb)=1.5 v(xfall.xint2.yb)=1.5
+ v(xfall.xint2.xc)=1.5 v(xfall.xint2.yc)=1.5 v(xfall.xint2.xd)=1.5 v(xfall.xint2.yd)=1.5
.ic v(xfall.xbr.vsel)=1.5 v(xfall.xbr.c2ta)=1.5 v(xfall.xbr.c2ba)=1.5 v(xfall.xbr.c2tb)=1.5
+ v(xfall.xbr.c2bb)=1.5 v(xfall.xbr.c2tc)=1.5 v(xfall.xbr.c2bc)=1.5 v(xfall.xbr.c2td)=1.5
+ v(xfall.xbr.c2bd)=1.5
.ic v(xfall.xhold.c3ta)=1.5 v(xfall.xhold.c3ba)=1.5 v(xfall.xhold.c3ma)=1.5 v(xfall.xhold.c3tb)=1.5
+ v(xfall.xhold.c3bb)=1.5 v(xfall.xhold.c3mb)=1.5 v(xfall.xhold.c3tc)=1.5 v(xfall.xhold.c3bc)=1.5
+ v(xfall.xhold.c3mc)=1.5 v(xfall.xhold.c3td)=1.5 v(xfall.xhold.c3bd)=1.5 v(xfall.xhold.c3md)=1.5
+ v(xfall.xdac_a.top)=1.5 v(xfall.xdac_b.top)=1.5 v(xfall.xdac_c.top)=1.5 v(xfall.xdac_d.top)=1.5
.ic v(xfall.xsense.xcmp.xchannel_a.top_p)=1.5 v(xfall.xsense.xcmp.xchannel_a.top_n)=1.5
+ v(xfall.xsense.xcmp.xchannel_a.bot_p)=1.5 v(xfall.xsense.xcmp.xchannel_a.bot_n)=1.5
+ v(xfall.xsense.xcmp.xchannel_b.top_p)=1.5 v(xfall.xsense.xcmp.xchannel_b.top_n)=1.5
+ v(xfall.xsense.xcmp.xchannel_b.bot_p)=1.5 v(xfall.xsense.xcmp.xchannel_b.bot_n)=1.5
+ v(xfall.xsense.xcmp.xchannel_c.top_p)=1.5 v(xfall.xsense.xcmp.xchannel_c.top_n)=1.5
+ v(xfall.xsense.xcmp.xchannel_c.bot_p)=1.5 v(xfall.xsense.xcmp.xchannel_c.bot_n)=1.5
+ v(xfall.xsense.xcmp.xchannel_d.top_p)=1.5 v(xfall.xsense.xcmp.xchannel_d.top_n)=1.5
+ v(xfall.xsense.xcmp.xchannel_d.bot_p)=1.5 v(xfall.xsense.xcmp.xchannel_d.bot_n)=1.5
.ic v(xup.xint1.xa)=1.5 v(xup.xint1.ya)={1.5+preload1} v(xup.xint2.xa)=1.5
+ v(xup.xint2.ya)={1.5+preload2}
.ic v(xup.xint1.xb)=1.5 v(xup.xint1.yb)=1.5 v(xup.xint1.xc)=1.5 v(xup.xint1.yc)=1.5
+ v(xup.xint1.xd)=1.5 v(xup.xint1.yd)=1.5 v(xup.xint2.xb)=1.5 v(xup.xint2.yb)=1.5
+ v(xup.xint2.xc)=1.5 v(xup.xint2.yc)=1.5 v(xup.xint2.xd)=1.5 v(xup.xint2.yd)=1.5
.ic v(xup.xbr.vsel)=1.5 v(xup.xbr.c2ta)=1.5 v(xup.xbr.c2ba)=1.5 v(xup.xbr.c2tb)=1.5
+ v(xup.xbr.c2bb)=1.5 v(xup.xbr.c2tc)=1.5 v(xup.xbr.c2bc)=1.5 v(xup.xbr.c2td)=1.5
+ v(xup.xbr.c2bd)=1.5
.ic v(xup.xhold.c3ta)=1.5 v(xup.xhold.c3ba)=1.5 v(xup.xhold.c3ma)=1.5 v(xup.xhold.c3tb)=1.5
+ v(xup.xhold.c3bb)=1.5 v(xup.xhold.c3mb)=1.5 v(xup.xhold.c3tc)=1.5 v(xup.xhold.c3bc)=1.5
+ v(xup.xhold.c3mc)=1.5 v(xup.xhold.c3td)=1.5 v(xup.xhold.c3bd)=1.5 v(xup.xhold.c3md)=1.5
+ v(xup.xdac_a.top)=1.5 v(xup.xdac_b.top)=1.5 v(xup.xdac_c.top)=1.5 v(xup.xdac_d.top)=1.5
.ic v(xup.xsense.xcmp.xchannel_a.top_p)=1.5 v(xup.xsense.xcmp.xchannel_a.top_n)=1.5
+ v(xup.xsense.xcmp.xchannel_a.bot_p)=1.5 v(xup.xsense.xcmp.xchannel_a.bot_n)=1.5
+ v(xup.xsense.xcmp.xchannel_b.top_p)=1.5 v(xup.xsense.xcmp.xchannel_b.top_n)=1.5
+ v(xup.xsense.xcmp.xchannel_b.bot_p)=1.5 v(xup.xsense.xcmp.xchannel_b.bot_n)=1.5
+ v(xup.xsense.xcmp.xchannel_c.top_p)=1.5 v(xup.xsense.xcmp.xchannel_c.top_n)=1.5
+ v(xup.xsense.xcmp.xchannel_c.bot_p)=1.5 v(xup.xsense.xcmp.xchannel_c.bot_n)=1.5
+ v(xup.xsense.xcmp.xchannel_d.top_p)=1.5 v(xup.xsense.xcmp.xchannel_d.top_n)=1.5
+ v(xup.xsense.xcmp.xchannel_d.bot_p)=1.5 v(xup.xsense.xcmp.xchannel_d.bot_n)=1.5
.ic v(xdown.xint1.xa)=1.5 v(xdown.xint1.ya)={1.5-preload1} v(xdown.xint2.xa)=1.5
+ v(xdown.xint2.ya)={1.5-preload2}
.ic v(xdown.xint1.xb)=1.5 v(xdown.xint1.yb)=1.5 v(xdown.xint1.xc)=1.5 v(xdown.xint1.yc)=1.5
+ v(xdown.xint1.xd)=1.5 v(xdown.xint1.yd)=1.5 v(xdown.xint2.xb)=1.5 v(xdown.xint2.yb)=1.5
+ v(xdown.xint2.xc)=1.5 v(xdown.xint2.yc)=1.5 v(xdown.xint2.xd)=1.5 v(xdown.xint2.yd)=1.5
.ic v(xdown.xbr.vsel)=1.5 v(xdown.xbr.c2ta)=1.5 v(xdown.xbr.c2ba)=1.5 v(xdown.xbr.c2tb)=1.5
+ v(xdown.xbr.c2bb)=1.5 v(xdown.xbr.c2tc)=1.5 v(xdown.xbr.c2bc)=1.5 v(xdown.xbr.c2td)=1.5
+ v(xdown.xbr.c2bd)=1.5
.ic v(xdown.xhold.c3ta)=1.5 v(xdown.xhold.c3ba)=1.5 v(xdown.xhold.c3ma)=1.5 v(xdown.xhold.c3tb)=1.5
+ v(xdown.xhold.c3bb)=1.5 v(xdown.xhold.c3mb)=1.5 v(xdown.xhold.c3tc)=1.5 v(xdown.xhold.c3bc)=1.5
+ v(xdown.xhold.c3mc)=1.5 v(xdown.xhold.c3td)=1.5 v(xdown.xhold.c3bd)=1.5 v(xdown.xhold.c3md)=1.5
+ v(xdown.xdac_a.top)=1.5 v(xdown.xdac_b.top)=1.5 v(xdown.xdac_c.top)=1.5 v(xdown.xdac_d.top)=1.5
.ic v(xdown.xsense.xcmp.xchannel_a.top_p)=1.5 v(xdown.xsense.xcmp.xchannel_a.top_n)=1.5
+ v(xdown.xsense.xcmp.xchannel_a.bot_p)=1.5 v(xdown.xsense.xcmp.xchannel_a.bot_n)=1.5
+ v(xdown.xsense.xcmp.xchannel_b.top_p)=1.5 v(xdown.xsense.xcmp.xchannel_b.top_n)=1.5
+ v(xdown.xsense.xcmp.xchannel_b.bot_p)=1.5 v(xdown.xsense.xcmp.xchannel_b.bot_n)=1.5
+ v(xdown.xsense.xcmp.xchannel_c.top_p)=1.5 v(xdown.xsense.xcmp.xchannel_c.top_n)=1.5
+ v(xdown.xsense.xcmp.xchannel_c.bot_p)=1.5 v(xdown.xsense.xcmp.xchannel_c.bot_n)=1.5
+ v(xdown.xsense.xcmp.xchannel_d.top_p)=1.5 v(xdown.xsense.xcmp.xchannel_d.top_n)=1.5
+ v(xdown.xsense.xcmp.xchannel_d.bot_p)=1.5 v(xdown.xsense.xcmp.xchannel_d.bot_n)=1.5

.options klu
.save v(xrise.v1) v(out_rise) v(xfall.v1) v(out_fall) v(xup.v1) v(out_up) v(xdown.v1) v(out_down)
+ v(p1_a_s) v(p2_a_s) v(slot_a_s) v(clamp1_n_s) v(clamp2_n_s) v(p1_a_m) v(p2_a_m) v(p1_b_m) v(p2_b_m)

.control
tran 1n 6.5625u 0 5n
set wr_vecnames
wrdata settle_waves.txt v(p1_a_s) v(p2_a_s) v(slot_a_s) v(clamp1_n_s) v(clamp2_n_s) v(xrise.v1)
+ v(out_rise) v(xfall.v1) v(out_fall) v(p1_a_m) v(p2_a_m) v(p1_b_m) v(p2_b_m) v(xup.v1) v(out_up)
+ v(xdown.v1) v(out_down)
rusage all
.endc

.end
