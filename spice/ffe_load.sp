* ffe_load: summer load with bleeders, common-mode feedback and offset trim
.subckt ffe_load outp outn pbias st6 st5 st4 st3 st2 st1 st0 vdd vss

* load resistors. The bleeders and the quads load the summer about twice as much again,
* so it sees about 300 ohm a side, for a pole of 15 GHz at ss with four slicers and the
* line's own common mode at the quads.
Rlp vdd outp {1k*rscale}
Rln vdd outn {1k*rscale}

* bleeders, driven by the common-mode feedback, carry about four fifths of the taps' current.
* Eight a side so their mismatch averages.
Nbp0 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbp1 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbp2 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbp3 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbp4 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbp5 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbp6 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbp7 outp cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbn0 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbn1 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbn2 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbn3 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbn4 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbn5 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbn6 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nbn7 outn cmfb vdd vdd pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}

* common-mode reference, 0.75*vdd, which leaves the summer about 25 mV above 0.45 V at ss
Rr1 vdd vref {25k*rscale}
Rr2 vref vss {75k*rscale}

* feedback amplifier tail from pb_sum
Nab nbc pbias vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nad nbc nbc vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nat ct nbc vss vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}

* common mode sensed by resistors, because a split input pair reads a large differential
* swing as a common-mode rise and pulls the summer down
Rcp outp cms {40k*rscale}
Rcn outn cms {40k*rscale}

* feedback amplifier, output rises with the summer common mode
Nsp sx cms ct vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
Nsr cmfb vref ct vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
Nlx sx sx vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
Nly cmfb sx vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
Ccm cmfb vdd {20f*cscale}

* trim sign
Ntsp sgn st6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntsn sgn st6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}

* trim current, binary from pb_sum in units of 2 fins, into outp when st6 is high
* (raises outp-outn). Each slvt switch is a quarter of its source (half for bit 0), so
* the bits lose nearly the same share of their current in them. Both switches of a bit
* are off while the bit is low, which keeps the sources' drains off the summer and the
* two sides equally loaded at trim zero.
Ntc0 td0 pbias vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ntp0 outp gp0 td0 vdd pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntn0 outn gn0 td0 vdd pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nga0 gp0 st0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngb0 gp0 st6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngc0 gp0 st0 mp0 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngd0 mp0 st6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nha0 gn0 st0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhb0 gn0 sgn vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhc0 gn0 st0 mn0 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhd0 mn0 sgn vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntc1 td1 pbias vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ntp1 outp gp1 td1 vdd pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntn1 outn gn1 td1 vdd pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nga1 gp1 st1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngb1 gp1 st6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngc1 gp1 st1 mp1 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngd1 mp1 st6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nha1 gn1 st1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhb1 gn1 sgn vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhc1 gn1 st1 mn1 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhd1 mn1 sgn vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntc2 td2 pbias vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
Ntp2 outp gp2 td2 vdd pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ntn2 outn gn2 td2 vdd pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Nga2 gp2 st2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngb2 gp2 st6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngc2 gp2 st2 mp2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngd2 mp2 st6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nha2 gn2 st2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhb2 gn2 sgn vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhc2 gn2 st2 mn2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhd2 mn2 sgn vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntc3 td3 pbias vdd vdd pmos_lvt l=20n nfin=16 asej={16*1.46e-15} adej={16*1.46e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
Ntp3 outp gp3 td3 vdd pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ntn3 outn gn3 td3 vdd pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nga3 gp3 st3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngb3 gp3 st6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngc3 gp3 st3 mp3 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngd3 mp3 st6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nha3 gn3 st3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhb3 gn3 sgn vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhc3 gn3 st3 mn3 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhd3 mn3 sgn vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntc4 td4 pbias vdd vdd pmos_lvt l=20n nfin=32 asej={32*1.46e-15} adej={32*1.46e-15} psej={32*1.08e-7} pdej={32*1.08e-7}
Ntp4 outp gp4 td4 vdd pmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
Ntn4 outn gn4 td4 vdd pmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
Nga4 gp4 st4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngb4 gp4 st6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngc4 gp4 st4 mp4 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngd4 mp4 st6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nha4 gn4 st4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhb4 gn4 sgn vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhc4 gn4 st4 mn4 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhd4 mn4 sgn vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntc5 td5 pbias vdd vdd pmos_lvt l=20n nfin=64 asej={64*1.46e-15} adej={64*1.46e-15} psej={64*1.08e-7} pdej={64*1.08e-7}
Ntp5 outp gp5 td5 vdd pmos_slvt l=20n nfin=16 asej={16*1.46e-15} adej={16*1.46e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
Ntn5 outn gn5 td5 vdd pmos_slvt l=20n nfin=16 asej={16*1.46e-15} adej={16*1.46e-15} psej={16*1.08e-7} pdej={16*1.08e-7}
Nga5 gp5 st5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngb5 gp5 st6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngc5 gp5 st5 mp5 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ngd5 mp5 st6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nha5 gn5 st5 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhb5 gn5 sgn vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhc5 gn5 st5 mn5 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nhd5 mn5 sgn vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}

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
Cw18 td0 vss {cwire*cscale}
Cw19 gp0 vss {cwire*cscale}
Cw20 gn0 vss {cwire*cscale}
Cw21 mp0 vss {cwire*cscale}
Cw22 mn0 vss {cwire*cscale}
Cw23 td1 vss {cwire*cscale}
Cw24 gp1 vss {cwire*cscale}
Cw25 gn1 vss {cwire*cscale}
Cw26 mp1 vss {cwire*cscale}
Cw27 mn1 vss {cwire*cscale}
Cw28 td2 vss {cwire*cscale}
Cw29 gp2 vss {cwire*cscale}
Cw30 gn2 vss {cwire*cscale}
Cw31 mp2 vss {cwire*cscale}
Cw32 mn2 vss {cwire*cscale}
Cw33 td3 vss {cwire*cscale}
Cw34 gp3 vss {cwire*cscale}
Cw35 gn3 vss {cwire*cscale}
Cw36 mp3 vss {cwire*cscale}
Cw37 mn3 vss {cwire*cscale}
Cw38 td4 vss {cwire*cscale}
Cw39 gp4 vss {cwire*cscale}
Cw40 gn4 vss {cwire*cscale}
Cw41 mp4 vss {cwire*cscale}
Cw42 mn4 vss {cwire*cscale}
Cw43 td5 vss {cwire*cscale}
Cw44 gp5 vss {cwire*cscale}
Cw45 gn5 vss {cwire*cscale}
Cw46 mp5 vss {cwire*cscale}
Cw47 mn5 vss {cwire*cscale}
.ends ffe_load
