* Integrator core: OTA, four channel capacitors, channel, reset and clamp switches

.subckt integrator x out vag
+ ea eab la lab eb ebb lb lbb ec ecb lc lcb ed edb ld ldb
+ clamp clampb rst rstb vbn vbp vbcn vbcp vdd vss
xota vag x out vbn vbp vbcn vbcp vdd vss ota

* CDS clamp, out to the inverting input
xclamp out x clamp clampb vdd vss tgate wn=2u wp=4u

* Channel A
* Near-plate switch opens on the early edge so that the channel's charge is fixed first
xsxa x xa ea eab vdd vss tgate wn=2u wp=4u
xsva ya out la lab vdd vss tgate wn=2u wp=4u
xrsa xa ya rst rstb vdd vss tgate wn=1u wp=2u
* 4 pF of cap_cmim: every channel alike, and kT/C within the noise budget of channel D
xcia xa ya cap_cmim w=51.6u l=51.6u

* Channel B
xsxb x xb eb ebb vdd vss tgate wn=2u wp=4u
xsvb yb out lb lbb vdd vss tgate wn=2u wp=4u
xrsb xb yb rst rstb vdd vss tgate wn=1u wp=2u
xcib xb yb cap_cmim w=51.6u l=51.6u

* Channel C
xsxc x xc ec ecb vdd vss tgate wn=2u wp=4u
xsvc yc out lc lcb vdd vss tgate wn=2u wp=4u
xrsc xc yc rst rstb vdd vss tgate wn=1u wp=2u
xcic xc yc cap_cmim w=51.6u l=51.6u

* Channel D
xsxd x xd ed edb vdd vss tgate wn=2u wp=4u
xsvd yd out ld ldb vdd vss tgate wn=2u wp=4u
xrsd xd yd rst rstb vdd vss tgate wn=1u wp=2u
xcid xd yd cap_cmim w=51.6u l=51.6u
.ends integrator
