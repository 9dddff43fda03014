* ffe_load stand-in: 3 kohm loads with ideal bleeders carrying 80 % of the taps' DC current
.subckt ffe_load outp outn pbias st6 st5 st4 st3 st2 st1 st0 vdd vss
Rp vdd outp 3k
Rn vdd outn 3k
Cp outp vss 4f
Cn outn vss 4f
Bbp vdd outp i=200u
Bbn vdd outn i=200u
.ends ffe_load
