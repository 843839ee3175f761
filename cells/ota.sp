* Folded-cascode OTA with class-AB output

.subckt ota inp inn out vbn vbp vbcn vbcp vdd vss

* Input pair and tail
xtail tail vbn  vss  vss sg13_hv_nmos w=48u l=2u ng=8   $ 12 unit sinks, 120 uA: twice the gm for twice the Miller caps
xin1  f1   inn  tail vss sg13_hv_nmos w=280u l=0.8u ng=28 $ gm/ID 20 at 60 uA for half the sampled noise; short for a small gate on X's island
xin2  f2   inp  tail vss sg13_hv_nmos w=280u l=0.8u ng=28 $ matches xin1

* Folding sources and cascodes
* Each source carries the whole tail current, so the pair can steer fully in slew.
* A smaller source lets its folding node collapse and halves the slew rate.
xtop1 f1   vbp  vdd  vdd sg13_hv_pmos w=120u l=2u ng=12 $ 12 unit sources, 120 uA, the whole tail
xtop2 f2   vbp  vdd  vdd sg13_hv_pmos w=120u l=2u ng=12 $ matches xtop1
xcp1  m    vbcp f1   vdd sg13_hv_pmos w=60u l=0.5u ng=4 $ 6 units for the 60 uA branch
xcp2  gp   vbcp f2   vdd sg13_hv_pmos w=60u l=0.5u ng=4 $ matches xcp1

* Cascoded mirror
xcn1  m    vbcn s1   vss sg13_hv_nmos w=24u l=0.5u ng=2 $ 6 units for the 60 uA branch
xcn2  gn   vbcn s2   vss sg13_hv_nmos w=24u l=0.5u ng=2 $ matches xcn1
xbot1 s1   m    vss  vss sg13_hv_nmos w=48u l=4u ng=4   $ unit density at 60 uA, long for offset
xbot2 s2   m    vss  vss sg13_hv_nmos w=48u l=4u ng=4   $ matches xbot1

* Floating class-AB control
xabp  gp   vabp gn   vdd sg13_hv_pmos w=24u l=0.5u ng=2 $ 3 of xrabp at 30 uA, half the doubled branch
xabn  gp   vabn gn   vss sg13_hv_nmos w=12u l=0.5u ng=2 $ 3 of xrabn at 30 uA

* Translinear bias legs
xrop  vop  vop  vdd  vdd sg13_hv_pmos w=6u l=0.5u       $ sixth of xoutp
xrabp vabp vabp vop  vdd sg13_hv_pmos w=8u l=0.5u       $ replica of xabp
xlegn vabp vbn  vss  vss sg13_hv_nmos w=4u l=2u         $ unit sink, 10 uA
xlegp vabn vbp  vdd  vdd sg13_hv_pmos w=10u l=2u        $ unit source, 10 uA
xrabn vabn vabn von  vss sg13_hv_nmos w=4u l=0.5u       $ replica of xabn
xron  von  von  vss  vss sg13_hv_nmos w=6.5u l=1u       $ sixth of xoutn

* Output stage
xoutp out  gp   vdd  vdd sg13_hv_pmos w=36u l=0.5u ng=3 $ 6x xrop, 60 uA at gm/ID 8 keeps xcp2 saturated; 1.5x gm for the 2.5x capacitors
xoutn out  gn   vss  vss sg13_hv_nmos w=39u l=1u ng=3   $ 6x xron, 60 uA at gm/ID 10, l=1u for gain

* Miller compensation
* Each side is two 5.15 pF halves, 10.3 pF in all, because one MIM may not exceed 5625 um2
xrzp  out  zp   vss  rppd w=1.25u l=7.5u                 $ about 1.6 kohm puts the zero near 10 MHz: 75 deg or more at every corner
xccp  gp   zp   cap_cmim w=58.6u l=58.6u                $ twice the first cut's Cc for half the sampled noise, UGB 9 MHz at light load
xccp2 gp   zp   cap_cmim w=58.6u l=58.6u                $ second half of xccp
xrzn  out  zn   vss  rppd w=1.25u l=7.5u                 $ matches xrzp
xccn  gn   zn   cap_cmim w=58.6u l=58.6u                $ matches xccp
xccn2 gn   zn   cap_cmim w=58.6u l=58.6u                $ second half of xccn

.ends ota
