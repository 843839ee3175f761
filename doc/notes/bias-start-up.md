# Bias start-up stall

The first start-up leg sensed vbn. While the NMOS cascodes were still off, vbn floated up through the PMOS side, so the start-up turned itself off with the core dead, and the core crept out through leakage in 3 us at tt and 7.5 us at the slow corner after a 1 us ramp.

The start-up is now gated by vbcn, which rises only once its own leg carries current. The bias settles about 0.5 us after the end of a 1 us ramp at every corner. With the kick device removed, the bench prints a settle time of 100 us, so a dead bias fails the start-up row.
