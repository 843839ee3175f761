* Blume INT1 half for the calibration bench

.subckt blume_int1 vin_a vin_b vin_c vin_d vag vtrp vtrn out cmp cal reset_n clamp1_n clamp2_n p1_a
+ p1_b p1_c p1_d p2_a p2_b p2_c p2_d slot_a slot_b slot_c slot_d rd_a rd_b rd_c rd_d prst_n
+ latch dac0 dac1 dac2 dac3 dac4 vdd vddd vss
xbias vbn vbp vbcn vbcp vdd vss bias

* Level shifters and drivers of the switches
xctl cal reset_n clamp1_n clamp2_n p1_a p1_b p1_c p1_d p2_a p2_b p2_c p2_d slot_a slot_b slot_c
+ slot_d cale caleb rse rseb k1e k1eb k1l k1lb k2e k2eb k2l k2lb p1e_a p1eb_a p1l_a p1lb_a p1e_b
+ p1eb_b p1l_b p1lb_b p1e_c p1eb_c p1l_c p1lb_c p1e_d p1eb_d p1l_d p1lb_d p2e_a p2eb_a p2l_a
+ p2lb_a p2e_b p2eb_b p2l_b p2lb_b p2e_c p2eb_c p2l_c p2lb_c p2e_d p2eb_d p2l_d p2lb_d se_a
+ seb_a sl_a slb_a se_b seb_b sl_b slb_b se_c seb_c sl_c slb_c se_d seb_d sl_d slb_d vddd vdd
+ vss controls

* First integrator: integrates in P1, clamped in P2
xint1 x1 v1 vag p1e_a p1eb_a p1l_a p1lb_a p1e_b p1eb_b p1l_b p1lb_b p1e_c p1eb_c p1l_c p1lb_c p1e_d p1eb_d p1l_d p1lb_d
+ k1e k1eb rse rseb vbn vbp vbcn vbcp vdd vss integrator

* Flip holds into INT1
* OUT stands for VO, which the calibration never samples, and the bench holds it at VAG
xhold out vag x1 vos
+ p1l_a p1lb_a p1l_b p1lb_b p1l_c p1lb_c p1l_d p1lb_d
+ p2l_a p2lb_a p2l_b p2lb_b p2l_c p2lb_c p2l_d p2lb_d
+ se_a seb_a se_b seb_b se_c seb_c se_d seb_d
+ sl_a slb_a sl_b slb_b sl_c slb_c sl_d slb_d
+ cale caleb vdd vss flip_hold

* Trim DACs on one bus, unit = k3 x CI x 1 mV / 25 mV with CI = 10 pF
xbus dac0 dac1 dac2 dac3 dac4 tb0 tb1 tb2 tb3 tb4 vtrp vtrn vddd vdd vss trim_bus
xdac_a x1 vag p1l_a p1lb_a p2l_a p2lb_a rse rseb tb0 tb1 tb2 tb3 tb4 vdd vss trim_dac cu=12.7f
xdac_b x1 vag p1l_b p1lb_b p2l_b p2lb_b rse rseb tb0 tb1 tb2 tb3 tb4 vdd vss trim_dac cu=23.7f
xdac_c x1 vag p1l_c p1lb_c p2l_c p2lb_c rse rseb tb0 tb1 tb2 tb3 tb4 vdd vss trim_dac cu=61.6f
xdac_d x1 vag p1l_d p1lb_d p2l_d p2lb_d rse rseb tb0 tb1 tb2 tb3 tb4 vdd vss trim_dac cu=107.8f

* Comparator controls at 3.3 V
* The preamp reset is the shifter's complementary output, so that a low prst_n resets
xlu_rd_a rd_a h_rd_a hb_rd_a vddd vdd vss level_up
xlu_rd_b rd_b h_rd_b hb_rd_b vddd vdd vss level_up
xlu_rd_c rd_c h_rd_c hb_rd_c vddd vdd vss level_up
xlu_rd_d rd_d h_rd_d hb_rd_d vddd vdd vss level_up
xlu_prst_n prst_n h_prst_n h_prst vddd vdd vss level_up
xlu_latch latch h_latch hb_latch vddd vdd vss level_up

* Comparator, fed from V1 only in calibration
xsense v1 vag p1l_a p1l_b p1l_c p1l_d h_rd_a h_rd_b h_rd_c h_rd_d h_prst h_latch cmp cale caleb
+ vbn vbp vbcn vbcp vddd vdd vss sense

* Wire loads
cwv1 v1 vss 5f

* Load INT2's clamp lines as INT2 and its branches would, since no switch hangs on them here
* Unloaded, their edges were a few picoseconds long and stopped the run at the fast corner
cwk2e k2e vss 60f
cwk2eb k2eb vss 60f
cwk2l k2l vss 60f
cwk2lb k2lb vss 60f
.ends blume_int1
