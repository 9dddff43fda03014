* ffe_load: summer load with bleeders, common-mode feedback and offset trim

* two-input nand
.subckt load_nand a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Npb y b vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nna y a mid vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nnb mid b vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Cwmid mid vss {cwire*cscale}
.ends load_nand

* trim bit, a current source steered to outp or outn while the bit is high
.subckt load_trim outp outn pbias bit st6 sgn vdd vss source_fins=2 switch_fins=1
Nsrc td pbias vdd vdd pmos_lvt l=20n nfin={source_fins} asej={(source_fins/2+source_fins/(2*ceil(source_fins/16)))*1.46e-15} adej={max(source_fins/2,1)*1.46e-15} psej={(source_fins/2+source_fins/(2*ceil(source_fins/16)))*1.08e-07} pdej={max(source_fins/2,1)*1.08e-07}
Nsp outp gp td vdd pmos_slvt l=20n nfin={switch_fins} asej={(switch_fins/2+switch_fins/(2*ceil(switch_fins/16)))*1.46e-15} adej={max(switch_fins/2,1)*1.46e-15} psej={(switch_fins/2+switch_fins/(2*ceil(switch_fins/16)))*1.08e-07} pdej={max(switch_fins/2,1)*1.08e-07}
Nsn outn gn td vdd pmos_slvt l=20n nfin={switch_fins} asej={(switch_fins/2+switch_fins/(2*ceil(switch_fins/16)))*1.46e-15} adej={max(switch_fins/2,1)*1.46e-15} psej={(switch_fins/2+switch_fins/(2*ceil(switch_fins/16)))*1.08e-07} pdej={max(switch_fins/2,1)*1.08e-07}
Xgp bit st6 gp vdd vss load_nand
Xgn bit sgn gn vdd vss load_nand
Cwtd td vss {cwire*cscale}
Cwgp gp vss {cwire*cscale}
Cwgn gn vss {cwire*cscale}
.ends load_trim

.subckt ffe_load outp outn pbias st6 st5 st4 st3 st2 st1 st0 vdd vss

* load resistors. The bleeders and the quads load the summer about twice as much again,
* so it sees about 300 ohm a side, for a pole of 15 GHz at ss with four slicers and the
* line's own common mode at the quads.
Rlp vdd outp {1k*rscale}
Rln vdd outn {1k*rscale}

* bleeders, driven by the common-mode feedback, carry about four fifths of the taps' current.
* Eight a side so their mismatch averages.
* They keep 12 fins under the taps' lower current, because at 10 they sit nearer triode and
* cost more gain than their junctions give back.
Nbp0 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbp1 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbp2 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbp3 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbp4 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbp5 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbp6 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbp7 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbn0 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbn1 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbn2 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbn3 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbn4 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbn5 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbn6 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nbn7 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}

* common-mode reference, 0.75*vdd, which leaves the summer about 25 mV above 0.45 V at ss
Rr1 vdd vref {25k*rscale}
Rr2 vref vss {75k*rscale}

* feedback amplifier tail from pb_sum
Nab nbc pbias vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Nad nbc nbc vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Nat ct nbc vss vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}

* common mode sensed by resistors, because a split input pair reads a large differential
* swing as a common-mode rise and pulls the summer down
Rcp outp cms {40k*rscale}
Rcn outn cms {40k*rscale}

* feedback amplifier, output rises with the summer common mode
Nsp sx cms ct vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Nsr cmfb vref ct vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Nlx sx sx vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Nly cmfb sx vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Ccm cmfb vdd {20f*cscale}

* trim sign
Ntsp sgn st6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Ntsn sgn st6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}

* trim current, binary from pb_sum in units of 2 fins, into outp when st6 is high
* (raises outp-outn). Each slvt switch is a quarter of its source (half for bit 0), so
* the bits lose nearly the same share of their current in them. Both switches of a bit
* are off while the bit is low, which keeps the sources' drains off the summer and the
* two sides equally loaded at trim zero.
Xt0 outp outn pbias st0 st6 sgn vdd vss load_trim source_fins=2 switch_fins=1
Xt1 outp outn pbias st1 st6 sgn vdd vss load_trim source_fins=4 switch_fins=1
Xt2 outp outn pbias st2 st6 sgn vdd vss load_trim source_fins=8 switch_fins=2
Xt3 outp outn pbias st3 st6 sgn vdd vss load_trim source_fins=16 switch_fins=4
Xt4 outp outn pbias st4 st6 sgn vdd vss load_trim source_fins=32 switch_fins=8
Xt5 outp outn pbias st5 st6 sgn vdd vss load_trim source_fins=64 switch_fins=16

* wire load
Cw0 cms vss {cwire*cscale}
Cw1 outp vss {cwire*cscale}
Cw2 outn vss {cwire*cscale}
Cw3 pbias vss {cwire*cscale}
Cw4 st6 vss {cwire*cscale}
Cw5 st5 vss {cwire*cscale}
Cw6 st4 vss {cwire*cscale}
Cw7 st3 vss {cwire*cscale}
Cw8 st2 vss {cwire*cscale}
Cw9 st1 vss {cwire*cscale}
Cw10 st0 vss {cwire*cscale}
Cw11 vdd vss {cwire*cscale}
Cw12 cmfb vss {cwire*cscale}
Cw13 vref vss {cwire*cscale}
Cw14 nbc vss {cwire*cscale}
Cw15 ct vss {cwire*cscale}
Cw16 sx vss {cwire*cscale}
Cw17 sgn vss {cwire*cscale}
.ends ffe_load
