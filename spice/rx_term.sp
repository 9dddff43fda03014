* rx_term: 50 ohm pad termination with a quarter-swing tap for the delay line
.subckt rx_term padp padn inp inn vtt vdd vss

* 37.5 + 12.5 ohm a side, so inp/inn carry a quarter of the pad swing
Rtopp padp inp {37.5*rscale}
Rbotp inp vtt {12.5*rscale}
Rtopn padn inn {37.5*rscale}
Rbotn inn vtt {12.5*rscale}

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
