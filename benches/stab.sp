OTA loop stability

* Supply, bias and analog ground
vsup vdd 0 {vdd}
xbias vbn vbp vbcn vbcp vdd 0 bias
vag vagsrc 0 1.5

* OTA1 clamped, light load
vq1 vdd vdd1 0
rin1 vagsrc p1 50
xota1 p1 n1 a1 vbn vbp vbcn vbcp vdd1 0 ota
vinj1 b1 a1 dc 0 ac 0
iinj1 0 a1 dc 0 ac 0
xcn1 b1 vdd n1 0 sg13_hv_nmos w=5u l=0.45u
xcp1 b1 0 n1 vdd sg13_hv_pmos w=10u l=0.4u
cl1 b1 0 0.1p
cn1 n1 0 5f

* OTA1 clamped, heaviest V1 load
rin2 vagsrc p2 50
xota2 p2 n2 a2 vbn vbp vbcn vbcp vdd 0 ota
vinj2 b2 a2 dc 0 ac 0
iinj2 0 a2 dc 0 ac 0
xcn2 b2 vdd n2 0 sg13_hv_nmos w=5u l=0.45u
xcp2 b2 0 n2 vdd sg13_hv_pmos w=10u l=0.4u
cl2 b2 0 3.513p $ C2D and wiring at CI = 10 pF
cn2 n2 0 5f

* OTA2 clamped with the pin load, its sampling branches on X2
rin3 vagsrc p3 50
xota3 p3 n3 a3 vbn vbp vbcn vbcp vdd 0 ota
vinj3 b3 a3 dc 0 ac 0
iinj3 0 a3 dc 0 ac 0
xcn3 b3 vdd n3 0 sg13_hv_nmos w=5u l=0.45u
xcp3 b3 0 n3 vdd sg13_hv_pmos w=10u l=0.4u
rpin3 b3 pin3 500
cpin3 pin3 0 4p
cl3 b3 0 3.513p
cn3 n3 0 5.00p $ C1, C2D and C4

* OTA1 integrating
* The inductor holds the DC point that the clamp phase would have left, and is open at loop frequencies
rin4 vagsrc p4 50
xota4 p4 n4 a4 vbn vbp vbcn vbcp vdd 0 ota
vinj4 b4 a4 dc 0 ac 0
iinj4 0 a4 dc 0 ac 0
xcnx4 n4 vdd x4 0 sg13_hv_nmos w=4u l=0.45u
xcpx4 n4 0 x4 vdd sg13_hv_pmos w=8u l=0.4u
xci4 x4 y4 cap_cmim w=197u l=33.8u
xcny4 y4 vdd b4 0 sg13_hv_nmos w=4u l=0.45u
xcpy4 y4 0 b4 vdd sg13_hv_pmos w=8u l=0.4u
lhold4 b4 n4 1e9
cby4 y4 0 100f
cx4 x4 0 2f
cl4 b4 0 3.513p
cn4 n4 0 3.00p $ C3D, D's DAC and wiring

* OTA2 integrating with the pin load
rin5 vagsrc p5 50
xota5 p5 n5 a5 vbn vbp vbcn vbcp vdd 0 ota
vinj5 b5 a5 dc 0 ac 0
iinj5 0 a5 dc 0 ac 0
xcnx5 n5 vdd x5 0 sg13_hv_nmos w=4u l=0.45u
xcpx5 n5 0 x5 vdd sg13_hv_pmos w=8u l=0.4u
xci5 x5 y5 cap_cmim w=197u l=33.8u
xcny5 y5 vdd b5 0 sg13_hv_nmos w=4u l=0.45u
xcpy5 y5 0 b5 vdd sg13_hv_pmos w=8u l=0.4u
lhold5 b5 n5 1e9
cby5 y5 0 100f
cx5 x5 0 2f
rpin5 b5 pin5 500
cpin5 pin5 0 4p
cl5 b5 0 3.513p
cn5 n5 0 5.00p

.control
set units=degrees

* Quiescent current of one OTA
op
let iq = i(vq1)*1e6
echo iq_ua = $&iq

* Break each loop twice (Middlebrook), voltage then current injection
foreach k 1 2 3 4 5
  alter vinj$k acmag=1
  ac dec 40 0.1 1g
  let tv = -v(a$k)/v(b$k)
  set vplot = $curplot
  alter vinj$k acmag=0
  alter iinj$k acmag=1
  ac dec 40 0.1 1g
  alter iinj$k acmag=0
  let ib = -i(vinj$k)
  let ti = -(1 - ib)/ib
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = ph(t)
  meas ac ugb when tdb=0
  meas ac phase find tph at=ugb
  meas ac gain find tdb at=0.1

  * Unwrap only past +90 deg, so that a lag beyond -180 deg reads as a negative margin
  if phase > 90
    let phase = phase - 360
  end
  let pm = 180 + phase
  let ugbmhz = ugb/1e6
  echo loop $k
  echo pm_deg = $&pm
  echo ugb_mhz = $&ugbmhz
  if $k = 1
    echo dc_gain_db = $&gain
  end
end
.endc

.end
