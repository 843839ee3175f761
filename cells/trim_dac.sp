* Trim DAC, 5-bit sign-magnitude charge injection

.subckt trim_dac x1 vag on onb off offb rst rstb b0 b1 b2 b3 b4 vdd vss cu=5.1f
* Top plate joins X1 only in P1 of its own slot, and is reset to VAG in P2 and in reset
xon top x1 on onb vdd vss tgate wn=0.5u wp=1u
xoff top vag off offb vdd vss tgate wn=0.5u wp=1u
xrst top vag rst rstb vdd vss tgate wn=0.5u wp=1u
cwt top vss 2f

* Binary caps and the half unit
* Bottom plates sit on the shared trim bus. Each side is solved from 1.5 fF/um2 and 0.04 fF/um of perimeter
xc0 top b0 cap_cmim w={(-0.16+sqrt(0.0256+6e15*cu))/3*1u} l={(-0.16+sqrt(0.0256+6e15*cu))/3*1u}
xc1 top b1 cap_cmim w={(-0.16+sqrt(0.0256+12e15*cu))/3*1u} l={(-0.16+sqrt(0.0256+12e15*cu))/3*1u}
xc2 top b2 cap_cmim w={(-0.16+sqrt(0.0256+24e15*cu))/3*1u} l={(-0.16+sqrt(0.0256+24e15*cu))/3*1u}
xc3 top b3 cap_cmim w={(-0.16+sqrt(0.0256+48e15*cu))/3*1u} l={(-0.16+sqrt(0.0256+48e15*cu))/3*1u}
xc4 top b4 cap_cmim w={(-0.16+sqrt(0.0256+3e15*cu))/3*1u} l={(-0.16+sqrt(0.0256+3e15*cu))/3*1u}
.ends trim_dac
