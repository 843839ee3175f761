* Integrator core: OTA, four channel capacitors, channel, reset and clamp switches

.subckt integrator x out vag
+ ea eab la lab eb ebb lb lbb ec ecb lc lcb ed edb ld ldb
+ clamp clampb rst rstb vbn vbp vbcn vbcp vdd vss
xota vag x out vbn vbp vbcn vbcp vdd vss ota

* CDS clamp, out to the inverting input
xclamp out x clamp clampb vdd vss tgate wn=5u wp=10u $ 2.5x with X2's island, so its pole stays clear of the clamp loop's UGB

* Channel A
* Near-plate switch opens on the early edge so that the channel's charge is fixed first
xsxa x xa ea eab vdd vss tgate wn=4u wp=8u $ 2x, so the switches' pole with 10 pF stays clear of the loop
xsva ya out la lab vdd vss tgate wn=4u wp=8u $ as xsxa
xrsa xa ya rst rstb vdd vss tgate wn=1u wp=2u
* 10 pF of cap_cmim: every channel alike, and 2.5x the first cut for channel D's noise at the fast corner.
* Each CI is drawn as two 57.7 um squares in parallel, since one MIM may not exceed 5625 um2. The
* 197 x 33.8 um rectangle here has their area and perimeter, so it simulates and matches in LVS alike.
xcia xa ya cap_cmim w=197u l=33.8u $ 10.0 pF

* Channel B
xsxb x xb eb ebb vdd vss tgate wn=4u wp=8u $ 2x, so the switches' pole with 10 pF stays clear of the loop
xsvb yb out lb lbb vdd vss tgate wn=4u wp=8u $ as xsxb
xrsb xb yb rst rstb vdd vss tgate wn=1u wp=2u
xcib xb yb cap_cmim w=197u l=33.8u $ 10.0 pF

* Channel C
xsxc x xc ec ecb vdd vss tgate wn=4u wp=8u $ 2x, so the switches' pole with 10 pF stays clear of the loop
xsvc yc out lc lcb vdd vss tgate wn=4u wp=8u $ as xsxc
xrsc xc yc rst rstb vdd vss tgate wn=1u wp=2u
xcic xc yc cap_cmim w=197u l=33.8u $ 10.0 pF

* Channel D
xsxd x xd ed edb vdd vss tgate wn=4u wp=8u $ 2x, so the switches' pole with 10 pF stays clear of the loop
xsvd yd out ld ldb vdd vss tgate wn=4u wp=8u $ as xsxd
xrsd xd yd rst rstb vdd vss tgate wn=1u wp=2u
xcid xd yd cap_cmim w=197u l=33.8u $ 10.0 pF
.ends integrator
