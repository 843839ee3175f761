Bias start-up and line regulation

.csparam tstop={tramp + 100u}
.csparam tstep={(tramp + 100u) / 2000}
.csparam tramp={tramp}

* Ramp the supply and sense the cell's own current
* The drain node ramps with the supply so that no PMOS drain junction is forward-biased on the way up.
vsupply supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vsense supply vddbias 0
vmid mid 0 dc 1.5 pwl(0 0 {tramp} 1.5)

xbias vbn vbp vbcn vbcp vddbias 0 bias

* Mirror one unit of each polarity into mid-supply
xunitn drainn vbn 0 0 sg13_hv_nmos w=4u l=2u
vunitn mid drainn 0
xunitp drainp vbp supply supply sg13_hv_pmos w=10u l=2u
vunitp drainp mid 0

* Load the lines like two amplifiers and the comparator
* Kit devices of the unit sizes stand in for the ota cells (vbn 19 units, vbp 26, vbcn 12, vbcp 12).
* An ota follower relaxes near 1.3 V of supply during the 1 ms ramp and stops the run with a time step too small.
xsinks sinks vbn 0 0 sg13_hv_nmos w=48u l=2u ng=12
xcasn mid vbcn sinks 0 sg13_hv_nmos w=48u l=0.5u ng=12
xsinkp mid vbn 0 0 sg13_hv_nmos w=24u l=2u ng=6
xsources sources vbp supply supply sg13_hv_pmos w=120u l=2u ng=12
xcasp mid vbcp sources supply sg13_hv_pmos w=120u l=0.5u ng=12
xsourcep mid vbp supply supply sg13_hv_pmos w=130u l=2u ng=13

* Add line routing
cvbn vbn 0 50f
cvbp vbp 0 50f
cvbcn vbcn 0 50f
cvbcp vbcp 0 50f

.control
save i(vunitn) i(vunitp) i(vsense) v(vbn) v(vbp) v(vbcn) v(vbcp) v(xbias.st)

* Ramp the supply from zero
echo "startup: ramp of $&tramp s, run to $&tstop s"
tran $&tstep $&tstop 0 $&tstep
let final = length(time) - 1
let in_end = i(vunitn)[final]
let ip_end = i(vunitp)[final]
let errn = abs(i(vunitn) / in_end - 1)
let errp = abs(i(vunitp) / ip_end - 1)
meas tran settled_at_n when errn=0.02 cross=last
meas tran settled_at_p when errp=0.02 cross=last
let settlen = max((settled_at_n - tramp) * 1e6, 0)
let settlep = max((settled_at_p - tramp) * 1e6, 0)

* Report a dead cell as never settled
let runlength = (tstop - tramp) * 1e6
if in_end < 2e-6
  let settlen = runlength
end
if ip_end < 2e-6
  let settlep = runlength
end

let ibias = i(vsense)[final] * 1e6
let iunitn = in_end * 1e6
let iunitp = ip_end * 1e6
echo "settle_us = $&settlen"
echo "settle_us = $&settlep"
echo "ibias_ua = $&ibias"
echo "iunit_ua = $&iunitn"
echo "iunit_ua = $&iunitp"

* Sweep the supply for line regulation
echo "startup: supply sweep 2.7 to 3.6 V"
dc vsupply 2.7 3.61 0.3
let idcn = i(vunitn)
let idcp = i(vunitp)
let linen = abs(idcn[3] - idcn[0]) / idcn[2] / 0.9 * 100
let linep = abs(idcp[3] - idcp[0]) / idcp[2] / 0.9 * 100
echo "line_pct_per_v = $&linen"
echo "line_pct_per_v = $&linep"
.endc

.end
