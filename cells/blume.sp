* Blume top level

.subckt blume vin_a vin_b vin_c vin_d vag vtrp vtrn out cmp
+ cal reset_ci clamp1 clamp2 p1_a p1_b p1_c p1_d p2_a p2_b p2_c p2_d
+ slot_a slot_b slot_c slot_d rd_a rd_b rd_c rd_d prst latch dac_a0 dac_a1
+ dac_a2 dac_a3 dac_a4 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_c0 dac_c1 dac_c2 dac_c3
+ dac_c4 dac_d0 dac_d1 dac_d2 dac_d3 dac_d4
+ vdd vddd vss

* Bias
xbias vbn vbp vbcn vbcp vdd vss bias

* Level shifters, one for each control waveform
xlu_cal cal h_cal vddd vdd vss level_up
xlu_reset_ci reset_ci h_reset_ci vddd vdd vss level_up
xlu_clamp1 clamp1 h_clamp1 vddd vdd vss level_up
xlu_clamp2 clamp2 h_clamp2 vddd vdd vss level_up
xlu_p1_a p1_a h_p1_a vddd vdd vss level_up
xlu_p1_b p1_b h_p1_b vddd vdd vss level_up
xlu_p1_c p1_c h_p1_c vddd vdd vss level_up
xlu_p1_d p1_d h_p1_d vddd vdd vss level_up
xlu_p2_a p2_a h_p2_a vddd vdd vss level_up
xlu_p2_b p2_b h_p2_b vddd vdd vss level_up
xlu_p2_c p2_c h_p2_c vddd vdd vss level_up
xlu_p2_d p2_d h_p2_d vddd vdd vss level_up
xlu_slot_a slot_a h_slot_a vddd vdd vss level_up
xlu_slot_b slot_b h_slot_b vddd vdd vss level_up
xlu_slot_c slot_c h_slot_c vddd vdd vss level_up
xlu_slot_d slot_d h_slot_d vddd vdd vss level_up
xlu_rd_a rd_a h_rd_a vddd vdd vss level_up
xlu_rd_b rd_b h_rd_b vddd vdd vss level_up
xlu_rd_c rd_c h_rd_c vddd vdd vss level_up
xlu_rd_d rd_d h_rd_d vddd vdd vss level_up
xlu_prst prst h_prst vddd vdd vss level_up
xlu_latch latch h_latch vddd vdd vss level_up
xlu_dac_a0 dac_a0 h_dac_a0 vddd vdd vss level_up
xlu_dac_a1 dac_a1 h_dac_a1 vddd vdd vss level_up
xlu_dac_a2 dac_a2 h_dac_a2 vddd vdd vss level_up
xlu_dac_a3 dac_a3 h_dac_a3 vddd vdd vss level_up
xlu_dac_a4 dac_a4 h_dac_a4 vddd vdd vss level_up
xlu_dac_b0 dac_b0 h_dac_b0 vddd vdd vss level_up
xlu_dac_b1 dac_b1 h_dac_b1 vddd vdd vss level_up
xlu_dac_b2 dac_b2 h_dac_b2 vddd vdd vss level_up
xlu_dac_b3 dac_b3 h_dac_b3 vddd vdd vss level_up
xlu_dac_b4 dac_b4 h_dac_b4 vddd vdd vss level_up
xlu_dac_c0 dac_c0 h_dac_c0 vddd vdd vss level_up
xlu_dac_c1 dac_c1 h_dac_c1 vddd vdd vss level_up
xlu_dac_c2 dac_c2 h_dac_c2 vddd vdd vss level_up
xlu_dac_c3 dac_c3 h_dac_c3 vddd vdd vss level_up
xlu_dac_c4 dac_c4 h_dac_c4 vddd vdd vss level_up
xlu_dac_d0 dac_d0 h_dac_d0 vddd vdd vss level_up
xlu_dac_d1 dac_d1 h_dac_d1 vddd vdd vss level_up
xlu_dac_d2 dac_d2 h_dac_d2 vddd vdd vss level_up
xlu_dac_d3 dac_d3 h_dac_d3 vddd vdd vss level_up
xlu_dac_d4 dac_d4 h_dac_d4 vddd vdd vss level_up

* Drivers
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
xdr_clamp1 h_clamp1 k1e k1eb k1l k1lb vdd vss driver
xdr_clamp2 h_clamp2 k2e k2eb k2l k2lb vdd vss driver
xdr_reset h_reset_ci rse rseb vdd vss driver_single
xdr_cal h_cal cale caleb vdd vss driver_single

* First integrator: integrates in P1, clamped in P2
xint1 x1 v1 vag p1e_a p1eb_a p1l_a p1lb_a p1e_b p1eb_b p1l_b p1lb_b p1e_c p1eb_c p1l_c p1lb_c p1e_d p1eb_d p1l_d p1lb_d
+ k1e k1eb rse rseb vbn vbp vbcn vbcp vdd vss integrator

* Second integrator: clamped in P1, integrates in P2
xint2 x2 out vag p2e_a p2eb_a p2l_a p2lb_a p2e_b p2eb_b p2l_b p2lb_b p2e_c p2eb_c p2l_c p2lb_c p2e_d p2eb_d p2l_d p2lb_d
+ k2e k2eb rse rseb vbn vbp vbcn vbcp vdd vss integrator

* Branches
xbr vin_a vin_b vin_c vin_d vag v1 out x1 x2
+ p1l_a p1lb_a p1l_b p1lb_b p1l_c p1lb_c p1l_d p1lb_d
+ p2l_a p2lb_a p2l_b p2lb_b p2l_c p2lb_c p2l_d p2lb_d
+ se_a seb_a se_b seb_b se_c seb_c se_d seb_d
+ sl_a slb_a sl_b slb_b sl_c slb_c sl_d slb_d
+ k1l k1lb k2l k2lb cale caleb vdd vss branches

* Trim DACs, unit = C3 x 1 mV / 25 mV
xdac_a x1 vag p1l_a p1lb_a p2l_a p2lb_a h_dac_a0 h_dac_a1 h_dac_a2 h_dac_a3 h_dac_a4 vtrp vtrn vdd vss trim_dac cu=5.1f
xdac_b x1 vag p1l_b p1lb_b p2l_b p2lb_b h_dac_b0 h_dac_b1 h_dac_b2 h_dac_b3 h_dac_b4 vtrp vtrn vdd vss trim_dac cu=9.5f
xdac_c x1 vag p1l_c p1lb_c p2l_c p2lb_c h_dac_c0 h_dac_c1 h_dac_c2 h_dac_c3 h_dac_c4 vtrp vtrn vdd vss trim_dac cu=24.6f
xdac_d x1 vag p1l_d p1lb_d p2l_d p2lb_d h_dac_d0 h_dac_d1 h_dac_d2 h_dac_d3 h_dac_d4 vtrp vtrn vdd vss trim_dac cu=43.1f

* Comparator, fed from V1 only in calibration
xcv1 v1 v1c cale caleb vdd vss tgate wn=1u wp=2u
xcag vag agc cale caleb vdd vss tgate wn=1u wp=2u
cwv1c v1c vss 5f
cwagc agc vss 5f
xcmp v1c agc p1l_a p1l_b p1l_c p1l_d h_rd_a h_rd_b h_rd_c h_rd_d h_prst h_latch cmph vdd vss vbn vbp vbcn vbcp comparator
xld cmph cmp vddd vdd vss level_down

* Wire loads
cwv1 v1 vss 5f
.ends blume
