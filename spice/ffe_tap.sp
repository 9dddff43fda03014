* ffe_tap: Gilbert-cell FIR tap, data on the quad, weight on the lower pair

* gate load of the quad fins that a lighter tap lacks, so every stage output carries the same load.
* Source and drain sit on vss, so the channel is inverted and a dummy fin carries 1.7 to 1.9 times
* the gate capacitance of a quad device's fin. 60 fins a side stand for 54 on each of two devices.
.subckt tap_dummy inp inn vss dummy_fins=8
Ndp vss inp vss vss nmos_slvt l=20n nfin={dummy_fins} asej={(dummy_fins/2+dummy_fins/(2*ceil(dummy_fins/16)))*1.46e-15} adej={max(dummy_fins/2,1)*1.46e-15} psej={(dummy_fins/2+dummy_fins/(2*ceil(dummy_fins/16)))*1.08e-07} pdej={max(dummy_fins/2,1)*1.08e-07}
Ndn vss inn vss vss nmos_slvt l=20n nfin={dummy_fins} asej={(dummy_fins/2+dummy_fins/(2*ceil(dummy_fins/16)))*1.46e-15} adej={max(dummy_fins/2,1)*1.46e-15} psej={(dummy_fins/2+dummy_fins/(2*ceil(dummy_fins/16)))*1.08e-07} pdej={max(dummy_fins/2,1)*1.08e-07}
.ends tap_dummy

.subckt ffe_tap inp inn wp wn outp outn nbias vdd vss tail_fins=90 pair_fins=24 quad_fins=40

* tail, 400 uA at tt from nb_tap on 90 fins (4.4 uA a fin). More current lowers the summer's gain,
* because the bleeders' conductance grows with it faster than the quads' gm. Each instance sets its
* own fins, and the pair and quad follow the tail so every tap steers alike at a given code.
Ntail tail nbias vss vss nmos_lvt l=20n nfin={tail_fins} asej={(tail_fins/2+tail_fins/(2*ceil(tail_fins/16)))*1.46e-15} adej={max(tail_fins/2,1)*1.46e-15} psej={(tail_fins/2+tail_fins/(2*ceil(tail_fins/16)))*1.08e-07} pdej={max(tail_fins/2,1)*1.08e-07}

* lower pair, slvt so the tail keeps 0.1 V at ss under the wdac's 0.65*vdd midscale
Nwa ca wp tail vss nmos_slvt l=20n nfin={pair_fins} asej={(pair_fins/2+pair_fins/(2*ceil(pair_fins/16)))*1.46e-15} adej={max(pair_fins/2,1)*1.46e-15} psej={(pair_fins/2+pair_fins/(2*ceil(pair_fins/16)))*1.08e-07} pdej={max(pair_fins/2,1)*1.08e-07}
Nwb cb wn tail vss nmos_slvt l=20n nfin={pair_fins} asej={(pair_fins/2+pair_fins/(2*ceil(pair_fins/16)))*1.46e-15} adej={max(pair_fins/2,1)*1.46e-15} psej={(pair_fins/2+pair_fins/(2*ceil(pair_fins/16)))*1.08e-07} pdej={max(pair_fins/2,1)*1.08e-07}

* quad in moderate inversion, 4 to 6.5 uA a fin at full scale. Half A (ca) crosses the data to the
* summer and half B does not, so wp above wn gives a positive weight. slvt, because the line
* sits at 0.52 V at ss and 100 C, where lvt left the tail 0.087 V and a 10.5 GHz summer pole.
* Each device is four units, so threshold mismatch averages, because the quads set most of the
* summer's offset. quad_fins must be a multiple of four.
Nqa1u0 outn inp ca vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqa1u1 outn inp ca vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqa1u2 outn inp ca vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqa1u3 outn inp ca vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqa2u0 outp inn ca vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqa2u1 outp inn ca vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqa2u2 outp inn ca vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqa2u3 outp inn ca vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqb1u0 outp inp cb vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqb1u1 outp inp cb vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqb1u2 outp inp cb vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqb1u3 outp inp cb vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqb2u0 outn inn cb vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqb2u1 outn inn cb vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqb2u2 outn inn cb vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}
Nqb2u3 outn inn cb vss nmos_slvt l=20n nfin={quad_fins/4} asej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.46e-15} adej={max((quad_fins/4)/2,1)*1.46e-15} psej={((quad_fins/4)/2+(quad_fins/4)/(2*ceil((quad_fins/4)/16)))*1.08e-07} pdej={max((quad_fins/4)/2,1)*1.08e-07}

* wire load
Cw1 inp vss {cwire*cscale}
Cw2 inn vss {cwire*cscale}
Cw3 wp vss {cwire*cscale}
Cw4 wn vss {cwire*cscale}
Cw5 outp vss {cwire*cscale}
Cw6 outn vss {cwire*cscale}
Cw7 nbias vss {cwire*cscale}
Cw8 tail vss {cwire*cscale}
Cw9 ca vss {cwire*cscale}
Cw10 cb vss {cwire*cscale}
Cw11 vdd vss {cwire*cscale}
.ends ffe_tap
