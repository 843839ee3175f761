* Blume integrator core settling
.include $ROOT/cells/bias.sp
.include $ROOT/cells/level_up.sp
.include $ROOT/cells/driver.sp
.include $ROOT/cells/driver_single.sp

* Supplies and board references through 50 ohm with 100 nF
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vag_src vag_s 0 1.5
rag vag_s vag 50
cag vag 0 100n
vhigh_src vhigh_s 0 2.5
rhigh vhigh_s vhigh 50
chigh vhigh 0 100n
vlow_src vlow_s 0 0.5
rlow vlow_s vlow 50
clow vlow 0 100n

xbias vbn vbp vbcn vbcp vdd 0 bias

* Control at logic level: clamp and reset until 1.0375 us, the sampling capacitor flips at 1.5 us
v_clamp clamp_in 0 pwl(0 {vddd} 1.0375u {vddd} 1.0385u 0)
v_reset reset_in 0 pwl(0 {vddd} 1.0375u {vddd} 1.0385u 0)
v_step step_in 0 pwl(0 0 1.5u 0 1.501u {vddd})
xlu_clamp clamp_in clamp_h clamp_hb vddd vdd 0 level_up
xlu_reset reset_in reset_h reset_hb vddd vdd 0 level_up
xlu_step step_in step_h step_hb vddd vdd 0 level_up
xdr_clamp clamp_h clamp clampb clamp_late clamp_lateb vdd 0 driver
xdr_reset reset_h rst rstb vdd 0 driver_single
xdr_step step_h step_early step_earlyb step_late step_lateb vdd 0 driver

* Core: channel A connected throughout, B to D open
xdut x out vag vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ clamp clampb rst rstb vbn vbp vbcn vbcp vdd 0 integrator

* Sampling capacitor: 5 pF from 2.5 V to 0.5 V puts 10 pC, so 1 V, on the 10 pF CI.
* It is 0.4% over half of CI to match the 38 fF of plate fringe that the extracted CI of channel A carries.
* Half of CI is a heavier feedback load than any branch of the filter (k at most 0.35).
xcs x cs_bottom cap_cmim w=57.81u l=57.81u  $ half the CI area and its fringe
xss_n cs_bottom step_earlyb vhigh 0 sg13_hv_nmos w=4u l=0.45u  $ as the channel switches
xss_p cs_bottom step_early vhigh vdd sg13_hv_pmos w=8u l=0.4u   $ as the channel switches
xsr_n cs_bottom step_late vlow 0 sg13_hv_nmos w=4u l=0.45u      $ as the channel switches
xsr_p cs_bottom step_lateb vlow vdd sg13_hv_pmos w=8u l=0.4u    $ as the channel switches

* Channel D's C3 sampling the output through its two series gates, bottom plate on VAG
xc3o_n out vdd c3_middle 0 sg13_hv_nmos w=1u l=0.45u  $ as xs3od
xc3o_p out 0 c3_middle vdd sg13_hv_pmos w=2u l=0.4u   $ as xs3od
xc3s_n c3_middle vdd c3_top 0 sg13_hv_nmos w=1u l=0.45u  $ as xs3sd
xc3s_p c3_middle 0 c3_top vdd sg13_hv_pmos w=2u l=0.4u   $ as xs3sd
xc3 c3_top c3_bottom cap_cmim w=42.26u l=42.26u  $ C3D, the largest
xc3g_n c3_bottom vdd vag 0 sg13_hv_nmos w=1u l=0.45u  $ as xs3gd
xc3g_p c3_bottom 0 vag vdd sg13_hv_pmos w=2u l=0.4u   $ as xs3gd

* Output pin
rpin out pin 500
cpin pin 0 4p

.tran 1n 4.6u 0 5n
.save v(out) v(step_late)

.control
run
wrdata core_waves.txt v(out) v(step_late)
.endc
.end
