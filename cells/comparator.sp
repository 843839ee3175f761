* Calibration comparator

.subckt comparator_tgate a b on off vdd vss wn=2u wp=4u
xn   a on  b vss sg13_hv_nmos w={wn} l=0.5u     $ width set by the caller
xp   a off b vdd sg13_hv_pmos w={wp} l=0.5u     $ twice the NMOS, so injection nearly cancels at 1.5 V
c_a  a vss 2f                                   $ wire load
c_b  b vss 2f                                   $ wire load
.ends comparator_tgate

.subckt comparator_tgate_small a b on off vdd vss
xn   a on  b vss sg13_hv_nmos w=0.3u l=0.45u    $ least area, so least charge mismatch
xp   a off b vdd sg13_hv_pmos w=0.6u l=0.45u    $ twice the NMOS
c_a  a vss 2f                                   $ wire load
c_b  b vss 2f                                   $ wire load
.ends comparator_tgate_small

.subckt comparator_inverter in out vdd vss
xn   out in vss vss sg13_hv_nmos w=1u l=0.5u    $ edges of about 1 ns into a few gates
xp   out in vdd vdd sg13_hv_pmos w=2u l=0.5u    $ twice the NMOS for equal edges
.ends comparator_inverter

.subckt comparator_slow_inverter in out vdd vss
xn   out in vss vss sg13_hv_nmos w=0.3u l=1u    $ weak, so the short opens about 2 ns after the legs
xp   out in vdd vdd sg13_hv_pmos w=0.6u l=1u    $ weak like xn
c_out out vss 20f                               $ wire load and delay
.ends comparator_slow_inverter

.subckt comparator_nand a b out vdd vss
xna  out a mid vss sg13_hv_nmos w=2u l=0.5u     $ series pair, twice the inverter NMOS
xnb  mid b vss vss sg13_hv_nmos w=2u l=0.5u     $ matches xna
xpa  out a vdd vdd sg13_hv_pmos w=2u l=0.5u     $ same as the inverter PMOS
xpb  out b vdd vdd sg13_hv_pmos w=2u l=0.5u     $ matches xpa
c_mid mid vss 2f                                $ wire load
.ends comparator_nand

* The bottom plates face V1 and VAG, so their 1% parasitic never loads the held node.
.subckt comparator_channel v1 vag inp inn sel rd vdd vss
* Invert the controls
xsel_inv sel selb vdd vss comparator_inverter
xrd_inv  rd  rdb  vdd vss comparator_inverter

* Sample V1 against its twin on VAG
xsel_p v1  bot_p sel selb vdd vss comparator_tgate wn=8u wp=16u  $ about 1 kohm, off the held node
xsel_n vag bot_n sel selb vdd vss comparator_tgate wn=8u wp=16u  $ identical to xsel_p
xcap_p top_p bot_p cap_cmim w=57.74u l=57.74u   $ 5 pF, differential kT/C 48 uV at 85 C with -10%
xcap_n top_n bot_n cap_cmim w=57.74u l=57.74u   $ twin of xcap_p
c_bot_p bot_p vss 50f                           $ 1% bottom plate
c_bot_n bot_n vss 50f                           $ 1% bottom plate

* Connect the held plates to the preamplifier
xrd_p top_p inp rd rdb vdd vss comparator_tgate wn=4u wp=8u     $ 2 kohm, little junction on the held node
xrd_n top_n inn rd rdb vdd vss comparator_tgate wn=4u wp=8u     $ identical to xrd_p
.ends comparator_channel

* The load gates sit at the midpoint of the load resistors, so the common mode
* sees a diode and the difference sees R. The cascodes share that gate, which
* keeps the input pair's drain 0.25 V above its tail at the slow corner.
.subckt comparator_stage inp inn outp outn vbn vdd vss units=2 w_in=40u l_load=585u
xtail  tail vbn vss  vss sg13_hv_nmos w={4u*units} l=2u      $ 10 uA per unit sink
xin_p  dn   inp tail vss sg13_hv_nmos w={w_in} l=1u          $ gm/ID 17 at 5 uA per 10 um
xin_n  dp   inn tail vss sg13_hv_nmos w={w_in} l=1u          $ matches xin_p
xcas_p outn mid dn   vss sg13_hv_nmos w={10u*units} l=0.5u   $ removes the Miller load on the input
xcas_n outp mid dp   vss sg13_hv_nmos w={10u*units} l=0.5u   $ matches xcas_p
xload_p outp mid vdd vdd sg13_hv_pmos w={5u*units} l=4u      $ long, so its gm and noise stay low
xload_n outn mid vdd vdd sg13_hv_pmos w={5u*units} l=4u      $ matches xload_p
xres_p outp mid vss rppd w=0.5u l={l_load}                   $ 260 ohm per square sets the gain
xres_n outn mid vss rppd w=0.5u l={l_load}                   $ matches xres_p
c_tail tail vss 2f                                           $ wire load
c_dn   dn   vss 2f                                           $ wire load
c_dp   dp   vss 2f                                           $ wire load
c_outp outp vss 5f                                           $ wire load
c_outn outn vss 5f                                           $ wire load
.ends comparator_stage

.subckt comparator_latch inp inn latch out vdd vss
* Regenerate while latch is high
xtail     tail latch vss  vss sg13_hv_nmos w=4u l=0.5u   $ fast enough for a decision in 2 ns
xin_p     dp   inp   tail vss sg13_hv_nmos w=4u l=0.5u   $ its offset is divided by 65 dB ahead
xin_n     dn   inn   tail vss sg13_hv_nmos w=4u l=0.5u   $ matches xin_p
xcross_np xp   xn    dp   vss sg13_hv_nmos w=2u l=0.5u   $ half the input width
xcross_nn xn   xp    dn   vss sg13_hv_nmos w=2u l=0.5u   $ matches xcross_np
xcross_pp xp   xn    vdd  vdd sg13_hv_pmos w=2u l=0.5u   $ same as xcross_np
xcross_pn xn   xp    vdd  vdd sg13_hv_pmos w=2u l=0.5u   $ matches xcross_pp
xpre_xp   xp   latch vdd  vdd sg13_hv_pmos w=1u l=0.5u   $ precharges within the low phase
xpre_xn   xn   latch vdd  vdd sg13_hv_pmos w=1u l=0.5u   $ matches xpre_xp
xpre_dp   dp   latch vdd  vdd sg13_hv_pmos w=1u l=0.5u   $ clears the pair's drains
xpre_dn   dn   latch vdd  vdd sg13_hv_pmos w=1u l=0.5u   $ matches xpre_dp
c_tail tail vss 2f                                       $ wire load
c_dp   dp   vss 2f                                       $ wire load
c_dn   dn   vss 2f                                       $ wire load
c_xp   xp   vss 2f                                       $ wire load
c_xn   xn   vss 2f                                       $ wire load

* Hold the decision while the latch precharges
xset    xp qb q  vdd vss comparator_nand
xreset  xn q  qb vdd vss comparator_nand
xbuffer qb out vdd vss comparator_inverter
.ends comparator_latch

.subckt comparator v1 vag sel_a sel_b sel_c sel_d rd_a rd_b rd_c rd_d prst latch out vdd vss vbn vbp vbcn vbcp
* Hold one capacitor pair per channel
xchannel_a v1 vag inp inn sel_a rd_a vdd vss comparator_channel
xchannel_b v1 vag inp inn sel_b rd_b vdd vss comparator_channel
xchannel_c v1 vag inp inn sel_c rd_c vdd vss comparator_channel
xchannel_d v1 vag inp inn sel_d rd_d vdd vss comparator_channel

* Short and reset the preamplifier inputs
* The common-mode legs open first while the short still joins both sides, so their
* charge lands as common mode. The short then opens and splits its own charge evenly.
xprst_inv  prst       prstb      vdd vss comparator_inverter
xlate_inv  prst       prstb_late vdd vss comparator_slow_inverter
xlate_buf  prstb_late prst_late  vdd vss comparator_inverter
xshort_1 inp inn prst_late prstb_late vdd vss comparator_tgate
xcm_1p   inp vag prst prstb vdd vss comparator_tgate_small
xcm_1n   inn vag prst prstb vdd vss comparator_tgate_small
c_inp inp vss 5f                                                 $ wire load
c_inn inn vss 5f                                                 $ wire load

* Amplify by 34 dB with about 1 MHz of bandwidth
xstage_1 inp inn o1p o1n vbn vdd vss comparator_stage units=3 w_in=60u l_load=390u  $ 30 uA and 200 kohm for 15 nV/rtHz
xband_p o1p vss cap_cmim w=22u l=22u             $ 0.73 pF sets the bandwidth, and so the noise
xband_n o1n vss cap_cmim w=22u l=22u             $ matches xband_p

* Store the first output offset
xstore_2p i2p o1p cap_cmim w=18u l=18u           $ 0.49 pF, its kT/C is divided by the first gain
xstore_2n i2n o1n cap_cmim w=18u l=18u           $ matches xstore_2p
c_store_2p o1p vss 5f                            $ 1% bottom plate
c_store_2n o1n vss 5f                            $ 1% bottom plate
xshort_2 i2p i2n prst_late prstb_late vdd vss comparator_tgate
xcm_2p   i2p vag prst prstb vdd vss comparator_tgate_small
xcm_2n   i2n vag prst prstb vdd vss comparator_tgate_small

* Amplify by 31 dB
xstage_2 i2p i2n o2p o2n vbn vdd vss comparator_stage units=2 w_in=10u l_load=780u  $ small pair, its noise is divided by the first gain

* Store the second output offset
xstore_3p lp o2p cap_cmim w=12u l=12u            $ 0.22 pF against about 15 fF of latch input
xstore_3n ln o2n cap_cmim w=12u l=12u            $ matches xstore_3p
c_store_3p o2p vss 2f                            $ 1% bottom plate
c_store_3n o2n vss 2f                            $ 1% bottom plate
xshort_3 lp ln prst_late prstb_late vdd vss comparator_tgate
xcm_3p   lp vag prst prstb vdd vss comparator_tgate_small
xcm_3n   ln vag prst prstb vdd vss comparator_tgate_small

* Decide
xlatch lp ln latch out vdd vss comparator_latch
.ends comparator
