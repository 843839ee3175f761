* Blume board: supplies, references, clock and logic bridges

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

* Output pin behind 500 ohm into 4 pF
rpin out pin 500
cpin pin 0 4p

* Bench clock
* An XSPICE digital oscillator: a clock made inside Icarus left the analog solver behind the
* logic's time, and an analog pulse source doubled the run time with its breakpoints
aclk 0 d_clk clock_16m
.model clock_16m d_osc cntl_array=[-1 1] freq_array=[16Meg 16Meg] duty_cycle=0.5 init_phase=180

* Logic in Icarus through d_cosim, its model logic_core given by the run
alogic [d_clk d_cmp] [d_cal_done d_cal d_reset_n d_clamp1_n d_clamp2_n d_p1_d d_p1_c d_p1_b
+ d_p1_a d_p2_d d_p2_c d_p2_b d_p2_a d_slot_d d_slot_c d_slot_b d_slot_a d_rd_d d_rd_c d_rd_b
+ d_rd_a d_prst_n d_latch d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] logic_core
acmp [cmp] [d_cmp] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}

* Logic outputs to the chip
* Edges of 2 ns: with 1 ns edges into every level shifter at once the solver stopped at the
* first clock after reset. Unknown levels read low at the operating point, which is the safe state.
abridge [d_cal d_reset_n d_clamp1_n d_clamp2_n d_p1_d d_p1_c d_p1_b d_p1_a d_p2_d d_p2_c
+ d_p2_b d_p2_a d_slot_d d_slot_c d_slot_b d_slot_a d_rd_d d_rd_c d_rd_b d_rd_a d_prst_n d_latch
+ d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] [cal reset_n clamp1_n clamp2_n p1_d p1_c p1_b p1_a p2_d
+ p2_c p2_b p2_a slot_d slot_c slot_b slot_a rd_d rd_c rd_b rd_a prst_n latch dac4 dac3 dac2
+ dac1 dac0] to_analog
adone [d_cal_done] [cal_done] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef=0 t_rise=2n t_fall=2n
