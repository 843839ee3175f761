* Flip holds C3A..D, the inverting branches into INT1

.subckt flip_hold vo vag x1 vos
+ p1a p1ab p1b p1bb p1c p1cb p1d p1db p2a p2ab p2b p2bb
+ p2c p2cb p2d p2db sa sab sb sbb sc scb sd sdb
+ sla slab slb slbb slc slcb sld sldb cal calb vdd vss

* C3 and C4 sources: VO in normal operation, VAG in calibration
* Both gates are alike, so that C3 samples through the same switch in either mode
xvon vos vo calb cal vdd vss tgate wn=2u wp=4u
xvoc vos vag cal calb vdd vss tgate wn=2u wp=4u
cwvos vos vss 2f

* C3A holds VO for a frame, then its top plate flips onto X1: the inverting branch.
* Each C3 is 10 fF under k3 x CI, which its top-plate switches and wiring add (step fit at tt)
xc3a c3ta c3ba cap_cmim w=14.27u l=14.27u $ 0.308 pF, scaled with CI
* Top plate leaves VO on the slot's late edge, one clock before INT2 leaves feedback
xs3oa c3ta c3ma p2a p2ab vdd vss tgate wn=1u wp=2u
xs3sa c3ma vos sla slab vdd vss tgate wn=1u wp=2u
cw3ma c3ma vss 2f
xs3xa c3ta x1 p1a p1ab vdd vss tgate wn=1u wp=2u
xs3ga c3ba vag sa sab vdd vss tgate wn=1u wp=2u
cb3a c3ba vss 3.2f $ 1% bottom plate
cw3ta c3ta vss 2f
cw3ba c3ba vss 2f

* C3B holds VO for a frame, then its top plate flips onto X1: the inverting branch
xc3b c3tb c3bb cap_cmim w=19.66u l=19.66u $ 0.583 pF, scaled with CI
* Top plate leaves VO on the slot's late edge, one clock before INT2 leaves feedback
xs3ob c3tb c3mb p2b p2bb vdd vss tgate wn=1u wp=2u
xs3sb c3mb vos slb slbb vdd vss tgate wn=1u wp=2u
cw3mb c3mb vss 2f
xs3xb c3tb x1 p1b p1bb vdd vss tgate wn=1u wp=2u
xs3gb c3bb vag sb sbb vdd vss tgate wn=1u wp=2u
cb3b c3bb vss 6.0f $ 1% bottom plate
cw3tb c3tb vss 2f
cw3bb c3bb vss 2f

* C3C holds VO for a frame, then its top plate flips onto X1: the inverting branch
xc3c c3tc c3bc cap_cmim w=31.89u l=31.89u $ 1.531 pF, scaled with CI
* Top plate leaves VO on the slot's late edge, one clock before INT2 leaves feedback
xs3oc c3tc c3mc p2c p2cb vdd vss tgate wn=1u wp=2u
xs3sc c3mc vos slc slcb vdd vss tgate wn=1u wp=2u
cw3mc c3mc vss 2f
xs3xc c3tc x1 p1c p1cb vdd vss tgate wn=1u wp=2u
xs3gc c3bc vag sc scb vdd vss tgate wn=1u wp=2u
cb3c c3bc vss 15.5f $ 1% bottom plate
cw3tc c3tc vss 2f
cw3bc c3bc vss 2f

* C3D holds VO for a frame, then its top plate flips onto X1: the inverting branch
xc3d c3td c3bd cap_cmim w=42.26u l=42.26u $ 2.686 pF, scaled with CI
* Top plate leaves VO on the slot's late edge, one clock before INT2 leaves feedback
xs3od c3td c3md p2d p2db vdd vss tgate wn=1u wp=2u
xs3sd c3md vos sld sldb vdd vss tgate wn=1u wp=2u
cw3md c3md vss 2f
xs3xd c3td x1 p1d p1db vdd vss tgate wn=1u wp=2u
xs3gd c3bd vag sd sdb vdd vss tgate wn=1u wp=2u
cb3d c3bd vss 27.0f $ 1% bottom plate
cw3td c3td vss 2f
cw3bd c3bd vss 2f
.ends flip_hold
