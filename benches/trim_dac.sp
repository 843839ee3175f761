Trim DAC steps into a virtual ground
.include $ROOT/cells/trim_dac.sp
.include $ROOT/cells/trim_bus.sp

* A kit OTA in the integrator's feedback holds X1, so every code's charge lands on a 10 pF CI
vdd vdd 0 {vdd}
vag_src vag_s 0 1.5
rag vag_s vag 50
cag vag 0 100n
vtrp_src vtrp_s 0 1.5125
rtrp vtrp_s vtrp 50
ctrp vtrp 0 100n
vtrn_src vtrn_s 0 1.4875
rtrn vtrn_s vtrn 50
ctrn vtrn 0 100n
xbias vbn vbp vbcn vbcp vdd 0 bias
xota vag x1 v1 vbn vbp vbcn vbcp vdd 0 ota
xci x1 v1 cap_cmim w=197u l=33.8u

* Hold CI reset until 0.9 us, so that the loop starts closed
xrst x1 v1 rst rstb vdd 0 tgate wn=1u wp=2u
vrst rst 0 pwl(0 {vdd} 0.9u {vdd} 0.902u 0)
vrstb rstb 0 pwl(0 0 0.9u 0 0.902u {vdd})

* Connect channel D's DAC for good, and step the bus through the bits one after another
* Each bit steps 0.5 us after the last, so V1 shows the half unit, 1, 2, 4 and 8 units in turn
xdac x1 vag vdd 0 0 vdd 0 vdd b0 b1 b2 b3 b4 vdd 0 trim_dac cu=107.8f
vb4 d4 0 pulse(0 {vddd} 1u 2n 2n 10u 20u)
vb0 d0 0 pulse(0 {vddd} 1.5u 2n 2n 10u 20u)
vb1 d1 0 pulse(0 {vddd} 2u 2n 2n 10u 20u)
vb2 d2 0 pulse(0 {vddd} 2.5u 2n 2n 10u 20u)
vb3 d3 0 pulse(0 {vddd} 3u 2n 2n 10u 20u)
vddd vddd 0 {vddd}
xbus d0 d1 d2 d3 d4 b0 b1 b2 b3 b4 vtrp vtrn vddd vdd 0 trim_bus

.tran 2n 3.5u

* Read V1 settled before each step; a unit is 25 mV on 107.8 fF into 10 pF, 269 uV on V1
.meas tran v_0 find v(v1) at=0.99u
.meas tran v_h find v(v1) at=1.49u
.meas tran v_1 find v(v1) at=1.99u
.meas tran v_2 find v(v1) at=2.49u
.meas tran v_4 find v(v1) at=2.99u
.meas tran v_8 find v(v1) at=3.49u
.meas tran unit_uv param='1e6 * (v_1 - v_h)'
.meas tran half_ratio param='(v_h - v_0) / (v_1 - v_h)'
.meas tran two_ratio param='(v_2 - v_1) / (v_1 - v_h)'
.meas tran four_ratio param='(v_4 - v_2) / (v_1 - v_h)'
.meas tran eight_ratio param='(v_8 - v_4) / (v_1 - v_h)'
.end
