* rx_term: 50 ohm pad termination with a third-swing tap for the delay line
.subckt rx_term padp padn inp inn vtt vdd vss

* 33.5 + 16.5 ohm a side, so inp/inn carry 0.33 of the pad swing. The eye at ss grows with the
* ratio; above 0.33 the second tap trains to its end stop at ss, and the line's compression from
* in0 to in4 at full swing grows past 1.28 dB at ss and 100 C (design notes, Termination ratio).
Rtopp padp inp {33.5*rscale}
Rbotp inp vtt {16.5*rscale}
Rtopn padn inn {33.5*rscale}
Rbotn inn vtt {16.5*rscale}

* termination voltage at 0.86 vdd, near the delay stages' output common mode
Rvtthi vdd vtt {1400*rscale}
Rvttlo vtt vss {8600*rscale}

* common-mode return, 1.2 kohm source so the corner sits near 130 MHz
Cvttlo vtt vss {1p*cscale}
Cvtthi vtt vdd {1p*cscale}

* wire load
Cwpadp padp vss {cwire*cscale}
Cwpadn padn vss {cwire*cscale}
Cwinp inp vss {cwire*cscale}
Cwinn inn vss {cwire*cscale}
Cwvtt vtt vss {cwire*cscale}
Cwvdd vdd vss {cwire*cscale}
.ends rx_term
