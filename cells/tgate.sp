* Transmission gate

.subckt tgate a b on onb vdd vss wn=1u wp=2u
* Minimum length keeps charge small; PMOS twice as wide balances injection at mid-rail
xn a on b vss sg13_hv_nmos w={wn} l=0.45u
xp a onb b vdd sg13_hv_pmos w={wp} l=0.4u
.ends tgate
