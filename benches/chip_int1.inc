* Blume INT1 half on its board

.include board.inc

* Device under test
xdut in_a in_b in_c in_d vag vtrp vtrn out cmp cal reset_n clamp1_n clamp2_n p1_a p1_b p1_c
+ p1_d p2_a p2_b p2_c p2_d slot_a slot_b slot_c slot_d rd_a rd_b rd_c rd_d prst_n latch dac0
+ dac1 dac2 dac3 dac4 vdd vddd 0 blume_int1

* Hold OUT at VAG, since the INT1 half has no second integrator
rout out vag 10k
