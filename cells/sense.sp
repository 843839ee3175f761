* Calibration sense path: V1 and its VAG twin into the comparator

.subckt sense v1 vag sel_a sel_b sel_c sel_d rd_a rd_b rd_c rd_d prst latch cmp cal calb
+ vbn vbp vbcn vbcp vddd vdd vss
* Feed V1 and the twin only in calibration, and hold both inputs at VAG otherwise
xcv1 v1 v1c cal calb vdd vss tgate wn=1u wp=2u
xcag vag agc cal calb vdd vss tgate wn=1u wp=2u
xgv1 v1c vag calb cal vdd vss tgate wn=1u wp=2u
xgag agc vag calb cal vdd vss tgate wn=1u wp=2u
cwv1c v1c vss 5f
cwagc agc vss 5f

* Select the comparator's channels only in calibration
* Outside it the selects stay open, so that the comparator's capacitors stay still
xsel_nand_a sel_a cal sel_na vdd vss comparator_nand
xsel_nand_b sel_b cal sel_nb vdd vss comparator_nand
xsel_nand_c sel_c cal sel_nc vdd vss comparator_nand
xsel_nand_d sel_d cal sel_nd vdd vss comparator_nand
xsel_inv_a sel_na sel_ga vdd vss comparator_inverter
xsel_inv_b sel_nb sel_gb vdd vss comparator_inverter
xsel_inv_c sel_nc sel_gc vdd vss comparator_inverter
xsel_inv_d sel_nd sel_gd vdd vss comparator_inverter

xcmp v1c agc sel_ga sel_gb sel_gc sel_gd rd_a rd_b rd_c rd_d prst latch cmph vdd vss vbn vbp vbcn vbcp comparator
xld cmph cmp vddd vdd vss level_down
.ends sense
