* Blume supply current in normal operation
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

* Inputs at analog ground through 1 kohm
rin_a vag in_a 1k
rin_b vag in_b 1k
rin_c vag in_c 1k
rin_d vag in_d 1k

* Device under test, output pin behind 500 ohm into 4 pF
xdut in_a in_b in_c in_d vag vtrp vtrn out cmp cal reset_ci clamp1 clamp2 p1_a p1_b p1_c p1_d p2_a p2_b p2_c p2_d slot_a slot_b slot_c slot_d rd_a rd_b rd_c rd_d prst latch dac_a0 dac_a1 dac_a2 dac_a3 dac_a4 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 dac_c0 dac_c1 dac_c2 dac_c3 dac_c4 dac_d0 dac_d1 dac_d2 dac_d3 dac_d4 vdd vddd 0 blume
rpin out pin 500
cpin pin 0 4p

* Logic with a trim code loaded by the host: +5, -3, +9, -12 steps
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/blume_cosim.vvp" "+cal_skip=1" "+trim_load=1" "+trim=11573445" "+release_cycles=3"]
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}
aclk 0 d_clk clock_16m
.model clock_16m d_osc cntl_array=[-1 1] freq_array=[16Meg 16Meg] duty_cycle=0.5 init_phase=180
acmp [cmp] [d_cmp] to_logic
alogic [d_clk d_cmp] [d_cal_done d_cal d_reset_ci d_clamp1 d_clamp2 d_p1_d d_p1_c d_p1_b d_p1_a d_p2_d d_p2_c d_p2_b d_p2_a d_slot_d d_slot_c d_slot_b d_slot_a d_rd_d d_rd_c d_rd_b d_rd_a d_prst d_latch d_dac_d4 d_dac_d3 d_dac_d2 d_dac_d1 d_dac_d0 d_dac_c4 d_dac_c3 d_dac_c2 d_dac_c1 d_dac_c0 d_dac_b4 d_dac_b3 d_dac_b2 d_dac_b1 d_dac_b0 d_dac_a4 d_dac_a3 d_dac_a2 d_dac_a1 d_dac_a0] logic_core
abridge [d_cal d_reset_ci d_clamp1 d_clamp2 d_p1_d d_p1_c d_p1_b d_p1_a d_p2_d d_p2_c d_p2_b d_p2_a d_slot_d d_slot_c d_slot_b d_slot_a d_rd_d d_rd_c d_rd_b d_rd_a d_prst d_latch d_dac_d4 d_dac_d3 d_dac_d2 d_dac_d1 d_dac_d0 d_dac_c4 d_dac_c3 d_dac_c2 d_dac_c1 d_dac_c0 d_dac_b4 d_dac_b3 d_dac_b2 d_dac_b1 d_dac_b0 d_dac_a4 d_dac_a3 d_dac_a2 d_dac_a1 d_dac_a0] [cal reset_ci clamp1 clamp2 p1_d p1_c p1_b p1_a p2_d p2_c p2_b p2_a slot_d slot_c slot_b slot_a rd_d rd_c rd_b rd_a prst latch dac_d4 dac_d3 dac_d2 dac_d1 dac_d0 dac_c4 dac_c3 dac_c2 dac_c1 dac_c0 dac_b4 dac_b3 dac_b2 dac_b1 dac_b0 dac_a4 dac_a3 dac_a2 dac_a1 dac_a0] to_analog
adone [d_cal_done] [cal_done] to_analog

* Average over the first full frame of normal operation
.options method=gear reltol=1e-3 klu
.tran 50n 24.5u
.save i(vdd) v(cal_done)
.meas tran t_run when v(cal_done)={vddd/2} rise=1
.meas tran idd_avg avg i(vdd) from=16.3u to=24.3u
.control
run
let idd_ma = -idd_avg*1000
print idd_ma
.endc
.end
