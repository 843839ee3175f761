# OTA slew collapse

With 50 uA folding sources against a 70 uA tail, the folding node on the steered side collapsed during slew and its input device went into triode. The tail node then stayed low, the other input device kept conducting, and only about 26 uA reached the Miller capacitors, which gave 2.4 V/us.

Each folding source now carries the whole tail current (60 uA), so the pair can steer fully. Slew is 5.8 V/us at tt. The 10 V/us target of the plan is still missed (see the results table), because 12 nV/rtHz needs about 550 uS of input gm and a faster slew at that gm would take more than the 200 uA budget. Settling to 0.05% still ends within 0.42 us at the slow corner.
