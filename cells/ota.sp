* Folded-cascode OTA with class-AB output

.subckt ota inp inn out vbn vbp vbcn vbcp vdd vss

* Input pair and tail
xtail tail vbn  vss  vss sg13_hv_nmos w=24u l=2u ng=4   $ 6 unit sinks, 60 uA
xin1  f1   inn  tail vss sg13_hv_nmos w=200u l=1.2u ng=20 $ gm/ID 20 for noise, 240 um2 for offset and 1/f
xin2  f2   inp  tail vss sg13_hv_nmos w=200u l=1.2u ng=20 $ matches xin1

* Folding sources and cascodes
* Each source carries the whole tail current, so the pair can steer fully in slew.
* A smaller source lets its folding node collapse and halves the slew rate.
xtop1 f1   vbp  vdd  vdd sg13_hv_pmos w=60u l=2u ng=6   $ 6 unit sources, 60 uA
xtop2 f2   vbp  vdd  vdd sg13_hv_pmos w=60u l=2u ng=6   $ matches xtop1
xcp1  m    vbcp f1   vdd sg13_hv_pmos w=30u l=0.5u ng=2 $ 3 units for the 30 uA branch
xcp2  gp   vbcp f2   vdd sg13_hv_pmos w=30u l=0.5u ng=2 $ matches xcp1

* Cascoded mirror
xcn1  m    vbcn s1   vss sg13_hv_nmos w=12u l=0.5u      $ 3 units for the 30 uA branch
xcn2  gn   vbcn s2   vss sg13_hv_nmos w=12u l=0.5u      $ matches xcn1
xbot1 s1   m    vss  vss sg13_hv_nmos w=24u l=4u ng=2   $ unit density, long for offset
xbot2 s2   m    vss  vss sg13_hv_nmos w=24u l=4u ng=2   $ matches xbot1

* Floating class-AB control
xabp  gp   vabp gn   vdd sg13_hv_pmos w=12u l=0.5u      $ 1.5 of xrabp at 15 uA
xabn  gp   vabn gn   vss sg13_hv_nmos w=6u l=0.5u       $ 1.5 of xrabn at 15 uA

* Translinear bias legs
xrop  vop  vop  vdd  vdd sg13_hv_pmos w=6u l=0.5u       $ quarter of xoutp
xrabp vabp vabp vop  vdd sg13_hv_pmos w=8u l=0.5u       $ replica of xabp
xlegn vabp vbn  vss  vss sg13_hv_nmos w=4u l=2u         $ unit sink, 10 uA
xlegp vabn vbp  vdd  vdd sg13_hv_pmos w=10u l=2u        $ unit source, 10 uA
xrabn vabn vabn von  vss sg13_hv_nmos w=4u l=0.5u       $ replica of xabn
xron  von  von  vss  vss sg13_hv_nmos w=6.5u l=1u       $ quarter of xoutn

* Output stage
xoutp out  gp   vdd  vdd sg13_hv_pmos w=24u l=0.5u ng=2 $ 4x xrop, 40 uA at gm/ID 8 keeps xcp2 saturated
xoutn out  gn   vss  vss sg13_hv_nmos w=26u l=1u ng=2   $ 4x xron, 40 uA at gm/ID 10, l=1u for gain

* Miller compensation
xrzp  out  zp   vss  rppd w=1u l=7.5u                    $ zero nulling, about 2 kohm
xccp  gp   zp   cap_cmim w=58.6u l=58.6u                $ 5.15 pF, UGB 9 MHz at light load
xrzn  out  zn   vss  rppd w=1u l=7.5u                    $ zero nulling, about 2 kohm
xccn  gn   zn   cap_cmim w=58.6u l=58.6u                $ 5.15 pF, UGB 9 MHz at light load

.ends ota
