Comparator block bench

.include $ROOT/cells/sense.sp

.param vag0 = 1.5
.param tc = 62.5n
.param tslot = 2u
.param tframe = 8u
.param tpass = 16u
.param t0 = 1u
.param tdrive = 10n

* Set each channel's V1 in the auto-zero frame
.param base_a1 = 12m base_b1 = -30m base_c1 = 80m base_d1 = -150m
.param base_a2 = -20m base_b2 = 45m base_c2 = -60m base_d2 = 120m
.param base_a3 = 5m base_b3 = -10m base_c3 = 30m base_d3 = -40m

* Set each ramp, 8 k3 per step of 1 mV
* Passes 1 and 2 hold one step of either sign. Pass 3 reads A after 15 steps and then B
* at -2.5 steps, and C after -15 steps before D at +1 step.
.param move_a1 = 0.254m move_b1 = -0.473m move_c1 = 1.232m move_d1 = -2.155m
.param move_a2 = -0.254m move_b2 = 0.473m move_c2 = -1.232m move_d2 = 2.155m
.param move_a3 = 3.816m move_b3 = -1.182m move_c3 = -18.48m move_d3 = 2.155m

* Supply the block, its logic output and the analog ground
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vddd vddd 0 {vddd}
vhalf half 0 {vddd/2}
vag_source vag_source 0 {vag0}
rag vag_source vag 50
cag vag 0 100n

* Take the bias lines from the bias cell
xbias vbn vbp vbcn vbcp vdd_bias 0 bias

* Drive V1 like the first integrator, on top of VAG and settling with 60 ns
* The eight ramp frames are left out, so each pass is its auto-zero frame and
* its decision frame, and V1 takes the whole ramp between the two.
vv1 v1_source vag PWL(
+ 0 0 1000n 0 1001n {base_a1} 2000n {base_a1} 2001n 0 3000n 0 3001n {base_b1}
+ 4000n {base_b1} 4001n 0 5000n 0 5001n {base_c1} 6000n {base_c1} 6001n 0 7000n 0
+ 7001n {base_d1} 8000n {base_d1} 8001n 0 9000n 0 9001n {base_a1+move_a1}
+ 10000n {base_a1+move_a1} 10001n 0 11000n 0 11001n {base_b1+move_b1}
+ 12000n {base_b1+move_b1} 12001n 0 13000n 0 13001n {base_c1+move_c1}
+ 14000n {base_c1+move_c1} 14001n 0 15000n 0 15001n {base_d1+move_d1}
+ 16000n {base_d1+move_d1} 16001n 0 17000n 0 17001n {base_a2} 18000n {base_a2} 18001n 0
+ 19000n 0 19001n {base_b2} 20000n {base_b2} 20001n 0 21000n 0 21001n {base_c2}
+ 22000n {base_c2} 22001n 0 23000n 0 23001n {base_d2} 24000n {base_d2} 24001n 0 25000n 0
+ 25001n {base_a2+move_a2} 26000n {base_a2+move_a2} 26001n 0 27000n 0
+ 27001n {base_b2+move_b2} 28000n {base_b2+move_b2} 28001n 0 29000n 0
+ 29001n {base_c2+move_c2} 30000n {base_c2+move_c2} 30001n 0 31000n 0
+ 31001n {base_d2+move_d2} 32000n {base_d2+move_d2} 32001n 0 33000n 0 33001n {base_a3}
+ 34000n {base_a3} 34001n 0 35000n 0 35001n {base_b3} 36000n {base_b3} 36001n 0 37000n 0
+ 37001n {base_c3} 38000n {base_c3} 38001n 0 39000n 0 39001n {base_d3} 40000n {base_d3}
+ 40001n 0 41000n 0 41001n {base_a3+move_a3} 42000n {base_a3+move_a3} 42001n 0 43000n 0
+ 43001n {base_b3+move_b3} 44000n {base_b3+move_b3} 44001n 0 45000n 0
+ 45001n {base_c3+move_c3} 46000n {base_c3+move_c3} 46001n 0 47000n 0
+ 47001n {base_d3+move_d3} 48000n {base_d3+move_d3} 48001n 0 )
rv1 v1_source v1 1k
cv1 v1 0 60p

* Calibrate throughout: V1 and the twin reach the comparator through the chip's own gates
vcal cal 0 {vdd}
vcalb calb 0 0

* Select each channel in P1 of every frame, on the late tap of P1
* Every switch is closed before t0, so that the operating point finds a path to every plate.
vsel_a sel_a sel_ia PULSE(0 {vdd} {t0+tdrive} 1n 1n {15*tc-1n} {tframe})
vsel_ia sel_ia 0 PULSE({vdd} 0 {t0-50n} 1n 1n 1 2)
vsel_b sel_b sel_ib PULSE(0 {vdd} {t0+tslot+tdrive} 1n 1n {15*tc-1n} {tframe})
vsel_ib sel_ib 0 PULSE({vdd} 0 {t0-50n} 1n 1n 1 2)
vsel_c sel_c sel_ic PULSE(0 {vdd} {t0+2*tslot+tdrive} 1n 1n {15*tc-1n} {tframe})
vsel_ic sel_ic 0 PULSE({vdd} 0 {t0-50n} 1n 1n 1 2)
vsel_d sel_d sel_id PULSE(0 {vdd} {t0+3*tslot+tdrive} 1n 1n {15*tc-1n} {tframe})
vsel_id sel_id 0 PULSE({vdd} 0 {t0-50n} 1n 1n 1 2)

* Read each channel in clocks 0 to 13 of the auto-zero frame and 7 to 13 of the decision frame
* Each read ends one clock before P1 does. The read, reset and latch controls come straight from
* level shifters in the chip, so their edges share the clock instants here.
vrd_za rd_a rd_da PULSE(0 {vdd} {t0} 1n 1n {14*tc-1n} {tpass})
vrd_da rd_da rd_ia PULSE(0 {vdd} {t0+tframe+7*tc} 1n 1n {7*tc-1n} {tpass})
vrd_ia rd_ia 0 PULSE({vdd} 0 {t0-50n} 1n 1n 1 2)
vrd_zb rd_b rd_db PULSE(0 {vdd} {t0+tslot} 1n 1n {14*tc-1n} {tpass})
vrd_db rd_db rd_ib PULSE(0 {vdd} {t0+tframe+tslot+7*tc} 1n 1n {7*tc-1n} {tpass})
vrd_ib rd_ib 0 PULSE({vdd} 0 {t0-50n} 1n 1n 1 2)
vrd_zc rd_c rd_dc PULSE(0 {vdd} {t0+2*tslot} 1n 1n {14*tc-1n} {tpass})
vrd_dc rd_dc rd_ic PULSE(0 {vdd} {t0+tframe+2*tslot+7*tc} 1n 1n {7*tc-1n} {tpass})
vrd_ic rd_ic 0 PULSE({vdd} 0 {t0-50n} 1n 1n 1 2)
vrd_zd rd_d rd_dd PULSE(0 {vdd} {t0+3*tslot} 1n 1n {14*tc-1n} {tpass})
vrd_dd rd_dd rd_id PULSE(0 {vdd} {t0+tframe+3*tslot+7*tc} 1n 1n {7*tc-1n} {tpass})
vrd_id rd_id 0 PULSE({vdd} 0 {t0-50n} 1n 1n 1 2)

* Release the preamp reset in clock 15 of every slot, in clock 13 of the auto-zero frame and in
* clocks 6 to 13 of the decision frame
vdecision decision 0 PULSE(0 1 {t0+tframe} 1n 1n {tframe-1n} {tpass})
vclock_13 clock_13 0 PULSE(0 1 {t0+13*tc} 1n 1n {tc-1n} {tslot})
vclock_15 clock_15 0 PULSE(0 1 {t0+15*tc} 1n 1n {tc-1n} {tslot})
vread read 0 PULSE(0 1 {t0+6*tc} 1n 1n {8*tc-1n} {tslot})
bprst prst 0 v = {vdd}*(1 - max(v(clock_15), max(v(clock_13)*(1 - v(decision)), v(read)*v(decision))))

* Fire the latch in clock 13 of the decision frame
blatch latch 0 v = {vdd}*v(clock_13)*v(decision)

* Compare through the chip's sense path, with a logic input as the load
xdut v1 vag sel_a sel_b sel_c sel_d rd_a rd_b rd_c rd_d prst latch cmp cal calb
+ vbn vbp vbcn vbcp vddd vdd 0 sense
ccmp cmp 0 10f

.control
save v(cmp) v(half) v(xdut.xcmp.inp) v(xdut.xcmp.inn) v(xdut.xcmp.lp) v(xdut.xcmp.ln) i(vdd)
tran 1n 49u 0 5n
linearize v(cmp) v(half) v(xdut.xcmp.inp) v(xdut.xcmp.inn) v(xdut.xcmp.lp) v(xdut.xcmp.ln) i(vdd)

* Check each decision at the chip's logic output
compose expected values 1 0 1 0 0 1 0 1 1 0 0 1
compose move values (0.254e-3) (-0.473e-3) (1.232e-3) (-2.155e-3) (-0.254e-3) (0.473e-3) (-1.232e-3) (2.155e-3) (3.816e-3) (-1.182e-3) (-18.48e-3) (2.155e-3)
let vin = v(xdut.xcmp.inp) - v(xdut.xcmp.inn)
let vlatch = v(xdut.xcmp.lp) - v(xdut.xcmp.ln)
let latched = vector(12)
let right = 0
let n = 0
while n < 12
  let pass = floor(n/4)
  let slot = n - 4*pass
  let t_latch = 1u + 16u*pass + 8u + 2u*slot + 13*62.5n
  let before = floor(t_latch/1n) - 2
  let after = floor(t_latch/1n) + 50
  let vin_uv = 1e6*vin[before]
  let latched[n] = vlatch[before]
  let decided = v(cmp)[after] gt v(half)[after]
  let right = right + (decided eq expected[n])
  let move_uv = 1e6*move[n]
  let pass_number = pass + 1
  echo "pass $&pass_number slot $&slot: V1 moved $&move_uv uV, decided $&decided"
  echo "vin_diff_uv = $&vin_uv"
  let n = n + 1
end
echo "reads_right = $&right"

* Refer channel A's error to V1 from its two one-step reads
let gain = (latched[0] - latched[4])/(move[0] - move[4])
let offset_uv = 1e6*(latched[0]/gain - move[0])
let gain_db = 20*log10(abs(gain))
echo "gain_db = $&gain_db"
echo "offset_uv = $&offset_uv"

* Average the supply current over the run
let iq_ua = -1e6*mean(i(vdd))
echo "iq_ua = $&iq_ua"
.endc

.end
