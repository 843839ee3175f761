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
xc1 x2 c1a cap_cmim w=14.39u l=14.39u
cb1 c1a vss 3f
cwsel vsel vss 2f
cw1a c1a vss 2f

* C2 sources: V1 in normal operation, VAG in calibration
xv1n v1s v1 calb cal vdd vss tgate wn=2u wp=4u
xv1c v1s vag cal calb vdd vss tgate wn=1u wp=2u
cwv1s v1s vss 2f

* Channel A
* C2A samples V1 against the clamped X2 in P1 and dumps into INT2 in P2
xc2a c2ta c2ba cap_cmim w=14.78u l=14.78u
xs2va c2ba v1s p1a p1ab vdd vss tgate wn=1u wp=2u
xs2ga c2ba vag p2a p2ab vdd vss tgate wn=1u wp=2u
* Top plate on X2 through P1 and P2 only, so that it never leaves X2 while INT2 integrates
xs2xa c2ta x2 p1a p1ab vdd vss tgate wn=1u wp=2u
xs2ya c2ta x2 p2a p2ab vdd vss tgate wn=1u wp=2u
cb2a c2ba vss 3.3f
cw2ta c2ta vss 2f
cw2ba c2ba vss 2f

* Channel B
* C2B samples V1 against the clamped X2 in P1 and dumps into INT2 in P2
xc2b c2tb c2bb cap_cmim w=16.26u l=16.26u
xs2vb c2bb v1s p1b p1bb vdd vss tgate wn=1u wp=2u
xs2gb c2bb vag p2b p2bb vdd vss tgate wn=1u wp=2u
* Top plate on X2 through P1 and P2 only, so that it never leaves X2 while INT2 integrates
xs2xb c2tb x2 p1b p1bb vdd vss tgate wn=1u wp=2u
xs2yb c2tb x2 p2b p2bb vdd vss tgate wn=1u wp=2u
cb2b c2bb vss 4.0f
cw2tb c2tb vss 2f
cw2bb c2bb vss 2f

* Channel C
* C2C samples V1 against the clamped X2 in P1 and dumps into INT2 in P2
xc2c c2tc c2bc cap_cmim w=23.51u l=23.51u
xs2vc c2bc v1s p1c p1cb vdd vss tgate wn=1u wp=2u
xs2gc c2bc vag p2c p2cb vdd vss tgate wn=1u wp=2u
* Top plate on X2 through P1 and P2 only, so that it never leaves X2 while INT2 integrates
xs2xc c2tc x2 p1c p1cb vdd vss tgate wn=1u wp=2u
xs2yc c2tc x2 p2c p2cb vdd vss tgate wn=1u wp=2u
cb2c c2bc vss 8.3f
cw2tc c2tc vss 2f
cw2bc c2bc vss 2f

* Channel D
* C2D samples V1 against the clamped X2 in P1 and dumps into INT2 in P2
xc2d c2td c2bd cap_cmim w=30.41u l=30.41u
xs2vd c2bd v1s p1d p1db vdd vss tgate wn=1u wp=2u
xs2gd c2bd vag p2d p2db vdd vss tgate wn=1u wp=2u
* Top plate on X2 through P1 and P2 only, so that it never leaves X2 while INT2 integrates
xs2xd c2td x2 p1d p1db vdd vss tgate wn=1u wp=2u
xs2yd c2td x2 p2d p2db vdd vss tgate wn=1u wp=2u
cb2d c2bd vss 13.9f
cw2td c2td vss 2f
cw2bd c2bd vss 2f

* C4 damping, discharged in P1 and across VO to X2 in P2
xc4 x2 c4a cap_cmim w=14.39u l=14.39u
xs4g c4a vag any1 any1b vdd vss tgate wn=1u wp=2u
xs4o c4a vos any2 any2b vdd vss tgate wn=1u wp=2u
cb4 c4a vss 3f
cw4a c4a vss 2f
.ends branches
