* Switch control path: level shifters and drivers

.subckt controls cal reset_n clamp1_n clamp2_n p1_a p1_b p1_c p1_d p2_a p2_b p2_c p2_d slot_a
+ slot_b slot_c slot_d cale caleb rse rseb k1e k1eb k1l k1lb k2e k2eb k2l k2lb p1e_a p1eb_a
+ p1l_a p1lb_a p1e_b p1eb_b p1l_b p1lb_b p1e_c p1eb_c p1l_c p1lb_c p1e_d p1eb_d p1l_d p1lb_d
+ p2e_a p2eb_a p2l_a p2lb_a p2e_b p2eb_b p2l_b p2lb_b p2e_c p2eb_c p2l_c p2lb_c p2e_d p2eb_d
+ p2l_d p2lb_d se_a seb_a sl_a slb_a se_b seb_b sl_b slb_b se_c seb_c sl_c slb_c se_d seb_d sl_d
+ slb_d vddd vdd vss

* Shift each control waveform to 3.3 V
* An active-low control is taken from the shifter's complementary output, so that a low logic
* output resets and clamps
xlu_cal cal h_cal hb_cal vddd vdd vss level_up
xlu_reset_n reset_n h_reset_n hb_reset_n vddd vdd vss level_up
xlu_clamp1_n clamp1_n h_clamp1_n hb_clamp1_n vddd vdd vss level_up
xlu_clamp2_n clamp2_n h_clamp2_n hb_clamp2_n vddd vdd vss level_up
* Hold reset and both clamps on while the logic supply is low, so that both amplifiers are in
* feedback whatever state the other shifters power up in. Each pull-down beats the shifter's
* 0.5u/1u load by about ten times and is off once the logic supply is up.
xpor vddd por vdd vss por
xhold_reset h_reset_n por vss vss sg13_hv_nmos w=1u l=0.45u
xhold_clamp1 h_clamp1_n por vss vss sg13_hv_nmos w=1u l=0.45u
xhold_clamp2 h_clamp2_n por vss vss sg13_hv_nmos w=1u l=0.45u
xlu_p1_a p1_a h_p1_a hb_p1_a vddd vdd vss level_up
xlu_p1_b p1_b h_p1_b hb_p1_b vddd vdd vss level_up
xlu_p1_c p1_c h_p1_c hb_p1_c vddd vdd vss level_up
xlu_p1_d p1_d h_p1_d hb_p1_d vddd vdd vss level_up
xlu_p2_a p2_a h_p2_a hb_p2_a vddd vdd vss level_up
xlu_p2_b p2_b h_p2_b hb_p2_b vddd vdd vss level_up
xlu_p2_c p2_c h_p2_c hb_p2_c vddd vdd vss level_up
xlu_p2_d p2_d h_p2_d hb_p2_d vddd vdd vss level_up
xlu_slot_a slot_a h_slot_a hb_slot_a vddd vdd vss level_up
xlu_slot_b slot_b h_slot_b hb_slot_b vddd vdd vss level_up
xlu_slot_c slot_c h_slot_c hb_slot_c vddd vdd vss level_up
xlu_slot_d slot_d h_slot_d hb_slot_d vddd vdd vss level_up

* Drive the switches
xdr_cal h_cal cale caleb vdd vss driver_single
xdr_reset hb_reset_n rse rseb vdd vss driver_single
xdr_clamp1 hb_clamp1_n k1e k1eb k1l k1lb vdd vss driver
xdr_clamp2 hb_clamp2_n k2e k2eb k2l k2lb vdd vss driver
xdr_p1_a h_p1_a p1e_a p1eb_a p1l_a p1lb_a vdd vss driver
xdr_p1_b h_p1_b p1e_b p1eb_b p1l_b p1lb_b vdd vss driver
xdr_p1_c h_p1_c p1e_c p1eb_c p1l_c p1lb_c vdd vss driver
xdr_p1_d h_p1_d p1e_d p1eb_d p1l_d p1lb_d vdd vss driver
xdr_p2_a h_p2_a p2e_a p2eb_a p2l_a p2lb_a vdd vss driver
xdr_p2_b h_p2_b p2e_b p2eb_b p2l_b p2lb_b vdd vss driver
xdr_p2_c h_p2_c p2e_c p2eb_c p2l_c p2lb_c vdd vss driver
xdr_p2_d h_p2_d p2e_d p2eb_d p2l_d p2lb_d vdd vss driver
xdr_slot_a h_slot_a se_a seb_a sl_a slb_a vdd vss driver
xdr_slot_b h_slot_b se_b seb_b sl_b slb_b vdd vss driver
xdr_slot_c h_slot_c se_c seb_c sl_c slb_c vdd vss driver
xdr_slot_d h_slot_d se_d seb_d sl_d slb_d vdd vss driver
.ends controls
