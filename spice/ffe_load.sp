* ffe_load: summer load with bleeders, cross-coupled pair, common-mode feedback and offset trim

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

* load resistors. The bleeders and the quads load the summer about twice as much again, and the
* cross-coupled pair takes back about 0.4 of the total at ss, so the summer sees about 440 ohm a side.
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

* cross-coupled pair across the summer
* Its negative conductance cancels about 0.4 of the summer's conductance at ss and 100 C, which
* raises the gain at the cost of the pair's capacitance. 0 C is the worst temperature at every
* corner, where it is about half at ss, and the worst of 30 mismatch seeds stays under 0.6.
* 24 slvt fins reach that at the tails' current with about 2.3 fF a side, drawn as four units, so
* their threshold mismatch averages and adds less to the summer's offset.
Ncca0 outp outn ccsa vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Ncca1 outp outn ccsa vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Ncca2 outp outn ccsa vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Ncca3 outp outn ccsa vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nccb0 outn outp ccsb vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nccb1 outn outp ccsb vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nccb2 outn outp ccsb vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nccb3 outn outp ccsb vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}

* source resistor between the split tails, for the pair's linear range. 100 ohm took a mismatch
* seed past 0.6 at ss and 0 C.
Rccs ccsa ccsb {130*rscale}

* tails, 18 units a side so threshold mismatch averages, about 200 uA a side at ss
Ntaila0 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila1 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila2 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila3 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila4 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila5 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila6 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila7 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila8 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila9 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila10 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila11 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila12 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila13 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila14 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila15 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila16 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntaila17 ccsa ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb0 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb1 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb2 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb3 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb4 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb5 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb6 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb7 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb8 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb9 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb10 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb11 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb12 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb13 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb14 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb15 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb16 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ntailb17 ccsb ccref vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}

* tails' reference, 80 uA from pb_sum into 16 unit diodes
Nmsrc0 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc1 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc2 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc3 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc4 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc5 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc6 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc7 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc8 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc9 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc10 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc11 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc12 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc13 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc14 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmsrc15 ccref pbias vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref0 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref1 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref2 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref3 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref4 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref5 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref6 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref7 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref8 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref9 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref10 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref11 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref12 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref13 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref14 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nmref15 ccref ccref vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}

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

* trim current, binary from pb_sum in units of 4 fins, into outp when st6 is high
* (raises outp-outn). Its reach is five times the summer's offset sigma over the mismatch seeds,
* where the quads and the pair make the offset larger than the switches' first sizing assumed.
* Each slvt switch is an eighth of its source (a quarter for bit 0), so the bits lose nearly the
* same share of their current in them. Both switches of a bit
* are off while the bit is low, which keeps the sources' drains off the summer and the
* two sides equally loaded at trim zero.
Xt0 outp outn pbias st0 st6 sgn vdd vss load_trim source_fins=4 switch_fins=1
Xt1 outp outn pbias st1 st6 sgn vdd vss load_trim source_fins=8 switch_fins=1
Xt2 outp outn pbias st2 st6 sgn vdd vss load_trim source_fins=16 switch_fins=2
Xt3 outp outn pbias st3 st6 sgn vdd vss load_trim source_fins=32 switch_fins=4
Xt4 outp outn pbias st4 st6 sgn vdd vss load_trim source_fins=64 switch_fins=8
Xt5 outp outn pbias st5 st6 sgn vdd vss load_trim source_fins=128 switch_fins=16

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
Cw18 ccsa vss {cwire*cscale}
Cw19 ccsb vss {cwire*cscale}
Cw20 ccref vss {cwire*cscale}
.ends ffe_load
