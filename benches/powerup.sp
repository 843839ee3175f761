Power-up of the switch controls with the 1.2 V logic supply late

.include $ROOT/cells/controls.sp

* The 3.3 V supply ramps in tramp, the logic supply follows 10 us later, and the logic, held in
* reset until then, releases reset and both clamps 4 us after its supply is up. Then the logic
* supply fails while 3.3 V stays, and the logic's outputs fall with it.
.csparam tramp={tramp}
.csparam tlate={tramp + 10u}
.csparam tstop={tramp + 26u}
.csparam tstep={(tramp + 26u) / 5000}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp + 10u} 0 {tramp + 11u} {vddd} {tramp + 20u} {vddd} {tramp + 21u} 0)
vlow low 0 0
vrel rel 0 pwl(0 0 {tramp + 14u} 0 {tramp + 14u + 2n} {vddd} {tramp + 20u} {vddd} {tramp + 21u} 0)

* Controls with every other logic output low
xctl low rel rel rel low low low low low low low low low low low low cale caleb rse rseb k1e k1eb
+ k1l k1lb k2e k2eb k2l k2lb p1e_a p1eb_a p1l_a p1lb_a p1e_b p1eb_b p1l_b p1lb_b p1e_c p1eb_c
+ p1l_c p1lb_c p1e_d p1eb_d p1l_d p1lb_d p2e_a p2eb_a p2l_a p2lb_a p2e_b p2eb_b p2l_b p2lb_b
+ p2e_c p2eb_c p2l_c p2lb_c p2e_d p2eb_d p2l_d p2lb_d se_a seb_a sl_a slb_a se_b seb_b sl_b slb_b
+ se_c seb_c sl_c slb_c se_d seb_d sl_d slb_d vddd vdd 0 controls

* Load the reset and clamp taps with the gates of their switches and wires
cl1 rse 0 60f
cl2 rseb 0 60f
cl3 k1e 0 60f
cl4 k1eb 0 60f
cl5 k1l 0 60f
cl6 k1lb 0 60f
cl7 k2e 0 60f
cl8 k2eb 0 60f
cl9 k2l 0 60f
cl10 k2lb 0 60f

.control
save v(rse) v(rseb) v(k1e) v(k1eb) v(k1l) v(k1lb) v(k2e) v(k2eb) v(k2l) v(k2lb) v(p1e_a) v(p1e_b) v(xctl.por)
tran $&tstep $&tstop 0 $&tstep

* Read each tap 1 us before the logic supply rises, 3 us after it starts to rise, 4 us after the
* release, and 4 us after the logic supply has failed
let t1 = tlate - 1u
let t2 = tlate + 3u
let t3 = tlate + 8u
let t4 = tlate + 15u
meas tran por_before find v(xctl.por) at=$&t1
meas tran por_after find v(xctl.por) at=$&t2
let margin = 10
let k = 0
foreach t $&t1 $&t2 $&t3 $&t4
  meas tran on1 find v(rse) at=$t
  meas tran on2 find v(k1e) at=$t
  meas tran on3 find v(k1l) at=$t
  meas tran on4 find v(k2e) at=$t
  meas tran on5 find v(k2l) at=$t
  meas tran off1 find v(rseb) at=$t
  meas tran off2 find v(k1eb) at=$t
  meas tran off3 find v(k1lb) at=$t
  meas tran off4 find v(k2eb) at=$t
  meas tran off5 find v(k2lb) at=$t
  let high = min(min(min(on1, on2), min(on3, on4)), on5)
  let low = max(max(max(off1, off2), max(off3, off4)), off5)
* Reset and clamps on until the release, off after it, on again once the logic supply has failed
  if k = 2
    let m = low - high
  else
    let m = high - low
  end
  echo "powerup: at $t s the taps read on $&high V, off $&low V"
  let margin = min(margin, m)
  let k = k + 1
end
meas tran p1a find v(p1e_a) at=$&t1
meas tran p1b find v(p1e_b) at=$&t1
echo "powerup: channel switches A and B read $&p1a and $&p1b V before the logic supply (not forced)"
echo "por_high_v = $&por_before"
echo "por_low_v = $&por_after"
echo "margin_v = $&margin"
.endc
