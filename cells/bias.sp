* Constant-gm bias

.subckt bias vbn vbp vbcn vbcp vdd vss

* Beta multiplier, diode side of vbn
xmp1  p1  vbp  vdd vdd sg13_hv_pmos w=10u l=2u   $ unit source, gm/ID 5, L=2u for low CLM
xmp1c vbn vbcp p1  vdd sg13_hv_pmos w=10u l=0.5u $ gm/ID 10 cascode, fixes xmp1 at vdd-0.4 V
xmn1c vbn vbcn n1  vss sg13_hv_nmos w=4u l=0.5u  $ gm/ID 12 cascode, fixes xmn1 at 0.35 V
xmn1  n1  vbn  vss vss sg13_hv_nmos w=4u l=2u    $ unit sink, gm/ID 6, defines vbn

* Beta multiplier, resistor side
xmp2  p2  vbp  vdd vdd sg13_hv_pmos w=10u l=2u   $ unit source, defines vbp
xmp2c vbp vbcp p2  vdd sg13_hv_pmos w=10u l=0.5u $ matches xmp1c
xmn2c vbp vbcn n2  vss sg13_hv_nmos w=16u l=0.5u ng=4 $ same density as xmn2, so n2 rides above the IR drop
xmn2  n2  vbn  src vss sg13_hv_nmos w=16u l=2u ng=4   $ K=4 unit fingers
xr    src vss  vss rppd w=1u l=54u               $ 14 kohm sets 10 uA at tt

* Cascode gate legs
xmp5  vbcn vbp  vdd vdd sg13_hv_pmos w=10u l=2u  $ unit source
xmn5  vbcn vbcn vss vss sg13_hv_nmos w=1.2u l=2u $ W/3.3 diode puts cascoded sinks at 0.35 V
xmn6  vbcp vbn  vss vss sg13_hv_nmos w=4u l=2u   $ unit sink
xmp6  vbcp vbcp vdd vdd sg13_hv_pmos w=3u l=2u   $ W/3.3 diode puts cascoded sources at vdd-0.4 V

* Start-up
* Sense vbcn, not vbn, because vbn floats high while the cascodes are still off.
xmsu  st  vbcn vdd vdd sg13_hv_pmos w=0.5u l=50u $ weak pull-up, 0.3 uA once running
xmsd  st  vbcn vss vss sg13_hv_nmos w=4u l=2u    $ trips near vbcn=0.7 V against xmsu
xms   vbp st   vbn vss sg13_hv_nmos w=1u l=1u    $ kick from vbp into vbn, off by 0.9 V once running

.ends bias
