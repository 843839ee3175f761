* Switched-capacitor branches into INT2: input mux, C1, C2, C4

.subckt branches vin_a vin_b vin_c vin_d vag v1 vos x2
+ p1a p1ab p1b p1bb p1c p1cb p1d p1db p2a p2ab p2b p2bb
+ p2c p2cb p2d p2db any2 any2b any1 any1b cal calb
+ vdd vss

* Input mux
* VAG replaces every input in calibration
xina vin_a vsel p1a p1ab vdd vss tgate wn=1u wp=2u
xinb vin_b vsel p1b p1bb vdd vss tgate wn=1u wp=2u
xinc vin_c vsel p1c p1cb vdd vss tgate wn=1u wp=2u
xind vin_d vsel p1d p1db vdd vss tgate wn=1u wp=2u
xinsel vsel c1a calb cal vdd vss tgate wn=1u wp=2u
xc1dump c1a vag any2 any2b vdd vss tgate wn=1u wp=2u
xc1cal c1a vag cal calb vdd vss tgate wn=1u wp=2u
* C1 = k1 x CI, shared by all channels (0.1 dB of centre-gain spread)
xc1 x2 c1a cap_cmim w=22.78u l=22.78u $ 0.782 pF, k1 x 10 pF
cb1 c1a vss 7.5f $ 1% bottom plate
cwsel vsel vss 2f
cw1a c1a vss 2f

* C2 sources: V1 in normal operation, VAG in calibration
xv1n v1s v1 calb cal vdd vss tgate wn=2u wp=4u
xv1c v1s vag cal calb vdd vss tgate wn=1u wp=2u
cwv1s v1s vss 2f

* Channel A
* C2A samples V1 against the clamped X2 in P1 and dumps into INT2 in P2
xc2a c2ta c2ba cap_cmim w=23.40u l=23.40u $ 0.825 pF, k2 x 10 pF
xs2va c2ba v1s p1a p1ab vdd vss tgate wn=1u wp=2u
xs2ga c2ba vag p2a p2ab vdd vss tgate wn=1u wp=2u
* Top plate on X2 through P1 and P2 only, so that it never leaves X2 while INT2 integrates
xs2xa c2ta x2 p1a p1ab vdd vss tgate wn=1u wp=2u
xs2ya c2ta x2 p2a p2ab vdd vss tgate wn=1u wp=2u
cb2a c2ba vss 8.2f $ 1% bottom plate
cw2ta c2ta vss 2f
cw2ba c2ba vss 2f

* Channel B
* C2B samples V1 against the clamped X2 in P1 and dumps into INT2 in P2
xc2b c2tb c2bb cap_cmim w=25.74u l=25.74u $ 0.998 pF, k2 x 10 pF
xs2vb c2bb v1s p1b p1bb vdd vss tgate wn=1u wp=2u
xs2gb c2bb vag p2b p2bb vdd vss tgate wn=1u wp=2u
* Top plate on X2 through P1 and P2 only, so that it never leaves X2 while INT2 integrates
xs2xb c2tb x2 p1b p1bb vdd vss tgate wn=1u wp=2u
xs2yb c2tb x2 p2b p2bb vdd vss tgate wn=1u wp=2u
cb2b c2bb vss 10.0f $ 1% bottom plate
cw2tb c2tb vss 2f
cw2bb c2bb vss 2f

* Channel C
* C2C samples V1 against the clamped X2 in P1 and dumps into INT2 in P2
xc2c c2tc c2bc cap_cmim w=37.20u l=37.20u $ 2.082 pF, k2 x 10 pF
xs2vc c2bc v1s p1c p1cb vdd vss tgate wn=1u wp=2u
xs2gc c2bc vag p2c p2cb vdd vss tgate wn=1u wp=2u
* Top plate on X2 through P1 and P2 only, so that it never leaves X2 while INT2 integrates
xs2xc c2tc x2 p1c p1cb vdd vss tgate wn=1u wp=2u
xs2yc c2tc x2 p2c p2cb vdd vss tgate wn=1u wp=2u
cb2c c2bc vss 20.8f $ 1% bottom plate
cw2tc c2tc vss 2f
cw2bc c2bc vss 2f

* Channel D
* C2D samples V1 against the clamped X2 in P1 and dumps into INT2 in P2
xc2d c2td c2bd cap_cmim w=48.11u l=48.11u $ 3.480 pF, k2 x 10 pF
xs2vd c2bd v1s p1d p1db vdd vss tgate wn=1u wp=2u
xs2gd c2bd vag p2d p2db vdd vss tgate wn=1u wp=2u
* Top plate on X2 through P1 and P2 only, so that it never leaves X2 while INT2 integrates
xs2xd c2td x2 p1d p1db vdd vss tgate wn=1u wp=2u
xs2yd c2td x2 p2d p2db vdd vss tgate wn=1u wp=2u
cb2d c2bd vss 34.8f $ 1% bottom plate
cw2td c2td vss 2f
cw2bd c2bd vss 2f

* C4 damping, discharged in P1 and across VO to X2 in P2
xc4 x2 c4a cap_cmim w=22.78u l=22.78u $ 0.782 pF, k4 x 10 pF
xs4g c4a vag any1 any1b vdd vss tgate wn=1u wp=2u
xs4o c4a vos any2 any2b vdd vss tgate wn=1u wp=2u
cb4 c4a vss 7.5f $ 1% bottom plate
cw4a c4a vss 2f
.ends branches
