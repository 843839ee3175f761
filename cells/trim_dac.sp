* Trim DAC, 5-bit sign-magnitude charge injection

.subckt trim_dac x1 vag on onb off offb d0 d1 d2 d3 d4 vtrp vtrn vdd vss cu=5.1f
* Top plate joins X1 only in P1 of its own slot, and is reset to VAG in P2
xon top x1 on onb vdd vss tgate wn=0.5u wp=1u
xoff top vag off offb vdd vss tgate wn=0.5u wp=1u
cwt top vss 2f

* Binary caps and the half unit
* Each side is solved from 1.5 fF/um2 and 0.04 fF/um of perimeter
xc0 top b0 cap_cmim w={(-0.16+sqrt(0.0256+6e15*cu))/3*1u} l={(-0.16+sqrt(0.0256+6e15*cu))/3*1u}
xc1 top b1 cap_cmim w={(-0.16+sqrt(0.0256+12e15*cu))/3*1u} l={(-0.16+sqrt(0.0256+12e15*cu))/3*1u}
xc2 top b2 cap_cmim w={(-0.16+sqrt(0.0256+24e15*cu))/3*1u} l={(-0.16+sqrt(0.0256+24e15*cu))/3*1u}
xc3 top b3 cap_cmim w={(-0.16+sqrt(0.0256+48e15*cu))/3*1u} l={(-0.16+sqrt(0.0256+48e15*cu))/3*1u}
xc4 top b4 cap_cmim w={(-0.16+sqrt(0.0256+3e15*cu))/3*1u} l={(-0.16+sqrt(0.0256+3e15*cu))/3*1u}

* Bottom-plate drivers between the trim references
* A high control puts VTRN on the plate; both devices have at least 1.5 V of drive at mid-rail
xn0 b0 d0 vtrn vss sg13_hv_nmos w=0.3u l=0.45u
xp0 b0 d0 vtrp vdd sg13_hv_pmos w=0.6u l=0.4u
xn1 b1 d1 vtrn vss sg13_hv_nmos w=0.3u l=0.45u
xp1 b1 d1 vtrp vdd sg13_hv_pmos w=0.6u l=0.4u
xn2 b2 d2 vtrn vss sg13_hv_nmos w=0.3u l=0.45u
xp2 b2 d2 vtrp vdd sg13_hv_pmos w=0.6u l=0.4u
xn3 b3 d3 vtrn vss sg13_hv_nmos w=0.3u l=0.45u
xp3 b3 d3 vtrp vdd sg13_hv_pmos w=0.6u l=0.4u
xn4 b4 d4 vtrn vss sg13_hv_nmos w=0.3u l=0.45u
xp4 b4 d4 vtrp vdd sg13_hv_pmos w=0.6u l=0.4u
.ends trim_dac
