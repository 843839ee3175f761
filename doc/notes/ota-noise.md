# OTA input noise

The first input pair (80u/2u at gm/ID 12) gave 14.4 nV/rtHz at tt and 15.9 nV/rtHz at the fast corner, mostly 1/f noise of the pair. A wider and shorter pair (200u/1.2u at gm/ID 20, 240 um2 of gate) brought it to 11.1 nV/rtHz at tt and 11.7 nV/rtHz at the fast corner.
