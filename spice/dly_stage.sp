* dly_stage: one T/2 stage of the delay line, six CML cells under a replica gain loop and an offset loop
.subckt dly_stage inp inn outp outn trim3 trim2 trim1 trim0 nbias vdd vss

* Every cell has the same tail, fixed part from nbias and the rest from vctl. The loop sets vctl
* so that a 1/6-scale replica of the six cells has a DC gain of one, which holds the stage gain
* near 0.98 over process and temperature because gm*R alone moves by 2x across the corners.
* The replica's own mismatch is not cancelled. With 11 mV on every device its offset is several
* times the reference, so on a mismatched die the loop can sit at a rail.

* trim drivers, code up means more load and more delay
Ntrimn0 trimb0 trim0 vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ntrimp0 trimb0 trim0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ntrimn1 trimb1 trim1 vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ntrimp1 trimb1 trim1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ntrimn2 trimb2 trim2 vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ntrimp2 trimb2 trim2 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ntrimn3 trimb3 trim3 vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ntrimp3 trimb3 trim3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}

* cell 1
* Cells 1 to 5 are alike. The loop sets gm*R to about one, so the DC drop on R is 1/(gm/ID),
* 60 to 150 mV over the corners. Trim MOS capacitors of 3/6/12/24 fins a side have the gate on
* the output and the inverted trim bit on the channel.
Nin1p c1n inp tail1 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Nin1n c1p inn tail1 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ntail1 tail1 nbias vss vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Naux1 tail1 vctl vss vss nmos_rvt l=20n nfin=18 asej={18*1.46e-15} adej={18*1.46e-15} psej={18*1.08e-7} pdej={18*1.08e-7}
Rload1p vdd c1p {2128.0*rscale}
Rload1n vdd c1n {2128.0*rscale}
Ncap1p0 trimb0 c1p trimb0 trimb0 nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Ncap1p1 trimb1 c1p trimb1 trimb1 nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ncap1p2 trimb2 c1p trimb2 trimb2 nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Ncap1p3 trimb3 c1p trimb3 trimb3 nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}
Ncap1n0 trimb0 c1n trimb0 trimb0 nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Ncap1n1 trimb1 c1n trimb1 trimb1 nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ncap1n2 trimb2 c1n trimb2 trimb2 nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Ncap1n3 trimb3 c1n trimb3 trimb3 nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}

* cell 2
Nin2p c2n c1p tail2 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Nin2n c2p c1n tail2 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ntail2 tail2 nbias vss vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Naux2 tail2 vctl vss vss nmos_rvt l=20n nfin=18 asej={18*1.46e-15} adej={18*1.46e-15} psej={18*1.08e-7} pdej={18*1.08e-7}
Rload2p vdd c2p {2128.0*rscale}
Rload2n vdd c2n {2128.0*rscale}
Ncap2p0 trimb0 c2p trimb0 trimb0 nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Ncap2p1 trimb1 c2p trimb1 trimb1 nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ncap2p2 trimb2 c2p trimb2 trimb2 nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Ncap2p3 trimb3 c2p trimb3 trimb3 nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}
Ncap2n0 trimb0 c2n trimb0 trimb0 nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Ncap2n1 trimb1 c2n trimb1 trimb1 nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ncap2n2 trimb2 c2n trimb2 trimb2 nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Ncap2n3 trimb3 c2n trimb3 trimb3 nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}

* cell 3
Nin3p c3n c2p tail3 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Nin3n c3p c2n tail3 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ntail3 tail3 nbias vss vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Naux3 tail3 vctl vss vss nmos_rvt l=20n nfin=18 asej={18*1.46e-15} adej={18*1.46e-15} psej={18*1.08e-7} pdej={18*1.08e-7}
Rload3p vdd c3p {2128.0*rscale}
Rload3n vdd c3n {2128.0*rscale}
Ncap3p0 trimb0 c3p trimb0 trimb0 nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Ncap3p1 trimb1 c3p trimb1 trimb1 nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ncap3p2 trimb2 c3p trimb2 trimb2 nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Ncap3p3 trimb3 c3p trimb3 trimb3 nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}
Ncap3n0 trimb0 c3n trimb0 trimb0 nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Ncap3n1 trimb1 c3n trimb1 trimb1 nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ncap3n2 trimb2 c3n trimb2 trimb2 nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Ncap3n3 trimb3 c3n trimb3 trimb3 nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}

* cell 4
Nin4p c4n c3p tail4 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Nin4n c4p c3n tail4 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ntail4 tail4 nbias vss vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Naux4 tail4 vctl vss vss nmos_rvt l=20n nfin=18 asej={18*1.46e-15} adej={18*1.46e-15} psej={18*1.08e-7} pdej={18*1.08e-7}
Rload4p vdd c4p {2128.0*rscale}
Rload4n vdd c4n {2128.0*rscale}
Ncap4p0 trimb0 c4p trimb0 trimb0 nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Ncap4p1 trimb1 c4p trimb1 trimb1 nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ncap4p2 trimb2 c4p trimb2 trimb2 nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Ncap4p3 trimb3 c4p trimb3 trimb3 nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}
Ncap4n0 trimb0 c4n trimb0 trimb0 nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Ncap4n1 trimb1 c4n trimb1 trimb1 nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ncap4n2 trimb2 c4n trimb2 trimb2 nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Ncap4n3 trimb3 c4n trimb3 trimb3 nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}

* cell 5
Nin5p c5n c4p tail5 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Nin5n c5p c4n tail5 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ntail5 tail5 nbias vss vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Naux5 tail5 vctl vss vss nmos_rvt l=20n nfin=18 asej={18*1.46e-15} adej={18*1.46e-15} psej={18*1.08e-7} pdej={18*1.08e-7}
Rload5p vdd c5p {2128.0*rscale}
Rload5n vdd c5n {2128.0*rscale}
Ncap5p0 trimb0 c5p trimb0 trimb0 nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Ncap5p1 trimb1 c5p trimb1 trimb1 nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ncap5p2 trimb2 c5p trimb2 trimb2 nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Ncap5p3 trimb3 c5p trimb3 trimb3 nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}
Ncap5n0 trimb0 c5n trimb0 trimb0 nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Ncap5n1 trimb1 c5n trimb1 trimb1 nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7}
Ncap5n2 trimb2 c5n trimb2 trimb2 nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Ncap5n3 trimb3 c5n trimb3 trimb3 nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}

* cell 6
* Four times the width at a quarter of R, because this cell drives a tap and the next stage.
Nin6p outn c5p tail6 vss nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}
Nin6n outp c5n tail6 vss nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}
Ntail6 tail6 nbias vss vss nmos_lvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={24*1.08e-7} pdej={24*1.08e-7}
Naux6 tail6 vctl vss vss nmos_rvt l=20n nfin=72 asej={72*1.46e-15} adej={72*1.46e-15} psej={72*1.08e-7} pdej={72*1.08e-7}
Rload6p vdd outp {532.0*rscale}
Rload6n vdd outn {532.0*rscale}

* replica input from a dummy replica cell with its loads 16 % apart, so the reference sits at the
* chain's own common mode at every corner and is 28 mV at tt. The loop's systematic offset is a
* quarter of a millivolt at ff and 100 C, which a 14 mV reference turned into 3.5 % of stage gain.
Nrefa refp refcm tailref vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nrefb refn refcm tailref vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntailref tailref nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nauxref tailref vctl vss vss nmos_rvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Rrefp vdd refp {10810.0*rscale}
Rrefn vdd refn {14927.0*rscale}
Rrefcmp refp refcm {1e6*rscale}
Rrefcmn refn refcm {1e6*rscale}

* replica chain at 1/6 scale, loads 0.8% high to cancel compression, the error resistors and the
* injectors' load on the main cells
Ninr1p r1n refp tailr1 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninr1n r1p refn tailr1 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntailr1 tailr1 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nauxr1 tailr1 vctl vss vss nmos_rvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Rloadr1p vdd r1p {12868.0*rscale}
Rloadr1n vdd r1n {12868.0*rscale}
Ninr2p r2n r1p tailr2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninr2n r2p r1n tailr2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntailr2 tailr2 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nauxr2 tailr2 vctl vss vss nmos_rvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Rloadr2p vdd r2p {12868.0*rscale}
Rloadr2n vdd r2n {12868.0*rscale}
Ninr3p r3n r2p tailr3 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninr3n r3p r2n tailr3 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntailr3 tailr3 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nauxr3 tailr3 vctl vss vss nmos_rvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Rloadr3p vdd r3p {12868.0*rscale}
Rloadr3n vdd r3n {12868.0*rscale}
Ninr4p r4n r3p tailr4 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninr4n r4p r3n tailr4 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntailr4 tailr4 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nauxr4 tailr4 vctl vss vss nmos_rvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Rloadr4p vdd r4p {12868.0*rscale}
Rloadr4n vdd r4n {12868.0*rscale}
Ninr5p r5n r4p tailr5 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninr5n r5p r4n tailr5 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ntailr5 tailr5 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nauxr5 tailr5 vctl vss vss nmos_rvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7}
Rloadr5p vdd r5p {12868.0*rscale}
Rloadr5n vdd r5n {12868.0*rscale}
Ninr6p r6n r5p tailr6 vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ninr6n r6p r5n tailr6 vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ntailr6 tailr6 nbias vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nauxr6 tailr6 vctl vss vss nmos_rvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Rloadr6p vdd r6p {3217.1*rscale}
Rloadr6n vdd r6n {3217.1*rscale}

* gain error, errx-erry is half of (chain output - chain input)
Rsumxa r6p errx {100000*rscale}
Rsumxb refn errx {100000*rscale}
Rsumya r6n erry {100000*rscale}
Rsumyb refp erry {100000*rscale}
Nprex prey errx pretail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nprey prex erry pretail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Npretail pretail nbias vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Rprex vdd prex {30000*rscale}
Rprey vdd prey {30000*rscale}

* three more resistor-loaded gain stages, about 100 in all, so the output amplifier's
* systematic offset stays well under 0.1 mV at errx-erry (1% of stage gain)
Npre2x pre2y prex pre2tail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Npre2y pre2x prey pre2tail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Npre2tail pre2tail nbias vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Rpre2x vdd pre2x {30000*rscale}
Rpre2y vdd pre2y {30000*rscale}
Npre3x pre3y pre2x pre3tail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Npre3y pre3x pre2y pre3tail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Npre3tail pre3tail nbias vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Rpre3x vdd pre3x {30000*rscale}
Rpre3y vdd pre3y {30000*rscale}
Npre4x pre4y pre3x pre4tail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Npre4y pre4x pre3y pre4tail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Npre4tail pre4tail nbias vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Rpre4x vdd pre4x {30000*rscale}
Rpre4y vdd pre4y {30000*rscale}

* output amplifier, vctl rises while the chain gain is low
Nerrd errm pre4y errtail vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
Nerro vctl pre4x errtail vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
Nerrtail errtail nbias vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nerrmd errm errm vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
Nerrmo vctl errm vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7}
* dominant pole of the loop
Cctl vctl vss {1e-12*cscale}

* offset loop
* The output is sensed through an RC at 4 kHz and the correction goes into the loads of cells
* 2 to 5, so each stage output carries only the loop's own offset, whatever comes from upstream.
Rsensep outp senp {2e6*rscale}
Rsensen outn senn {2e6*rscale}
Csense senp senn {10e-12*cscale}

* first error pair, sixteen one-fin units a side so its offset averages to about 4 mV. rvt keeps
* the pair's source low enough for 0.1 V across it at ff, where the line common mode is highest.
* The pair runs at a third of a microamp a fin, so keep its loads at 80 kohm or the drains meet
* the source.
Nosa1p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa1n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa2p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa2n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa3p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa3n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa4p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa4n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa5p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa5n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa6p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa6n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa7p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa7n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa8p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa8n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa9p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa9n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa10p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa10n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa11p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa11n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa12p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa12n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa13p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa13n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa14p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa14n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa15p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa15n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa16p oe1n senp ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosa16n oe1p senn ostail1 vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nostail1 ostail1 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ros1p vdd oe1p {80000*rscale}
Ros1n vdd oe1n {80000*rscale}

* second error stage, eight units a side so its offset over the first stage's gain is about 1.5 mV
Nosb1p oe2n oe1p ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb1n oe2p oe1n ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb2p oe2n oe1p ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb2n oe2p oe1n ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb3p oe2n oe1p ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb3n oe2p oe1n ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb4p oe2n oe1p ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb4n oe2p oe1n ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb5p oe2n oe1p ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb5n oe2p oe1n ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb6p oe2n oe1p ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb6n oe2p oe1n ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb7p oe2n oe1p ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb7n oe2p oe1n ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb8p oe2n oe1p ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nosb8n oe2p oe1n ostail2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nostail2 ostail2 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ros2p vdd oe2p {100000*rscale}
Ros2n vdd oe2n {100000*rscale}
* holds the injector gates quiet, or Cgd couples the cells to each other through them
Cos2p oe2p vss {0.25e-12*cscale}
Cos2n oe2n vss {0.25e-12*cscale}

* injectors, slvt for tail headroom at ss. A rising output draws more current from the positive
* loads. Spreading them over cells 2 to 5 keeps each cell's common-mode drop near 11 mV, and cell 1
* gets none because it already sits at the termination's higher common mode at ss.
Ninj2p c2p oe2p injtail2 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninj2n c2n oe2n injtail2 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninjtail2 injtail2 nbias vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ninj3p c3p oe2p injtail3 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninj3n c3n oe2n injtail3 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninjtail3 injtail3 nbias vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ninj4p c4p oe2p injtail4 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninj4n c4n oe2n injtail4 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninjtail4 injtail4 nbias vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ninj5p c5p oe2p injtail5 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninj5n c5n oe2n injtail5 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Ninjtail5 injtail5 nbias vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}

* wire load
Cw0 inp vss {cwire*cscale}
Cw1 inn vss {cwire*cscale}
Cw2 outp vss {cwire*cscale}
Cw3 outn vss {cwire*cscale}
Cw4 trim3 vss {cwire*cscale}
Cw5 trim2 vss {cwire*cscale}
Cw6 trim1 vss {cwire*cscale}
Cw7 trim0 vss {cwire*cscale}
Cw8 nbias vss {cwire*cscale}
Cw9 vdd vss {cwire*cscale}
Cw10 vctl vss {cwire*cscale}
Cw11 trimb0 vss {cwire*cscale}
Cw12 trimb1 vss {cwire*cscale}
Cw13 trimb2 vss {cwire*cscale}
Cw14 trimb3 vss {cwire*cscale}
Cw15 tail1 vss {cwire*cscale}
Cw16 c1p vss {cwire*cscale}
Cw17 c1n vss {cwire*cscale}
Cw18 tail2 vss {cwire*cscale}
Cw19 c2p vss {cwire*cscale}
Cw20 c2n vss {cwire*cscale}
Cw21 tail3 vss {cwire*cscale}
Cw22 c3p vss {cwire*cscale}
Cw23 c3n vss {cwire*cscale}
Cw24 tail4 vss {cwire*cscale}
Cw25 c4p vss {cwire*cscale}
Cw26 c4n vss {cwire*cscale}
Cw27 tail5 vss {cwire*cscale}
Cw28 c5p vss {cwire*cscale}
Cw29 c5n vss {cwire*cscale}
Cw30 tail6 vss {cwire*cscale}
Cw31 refp vss {cwire*cscale}
Cw32 refn vss {cwire*cscale}
Cw33 refcm vss {cwire*cscale}
Cw81 tailref vss {cwire*cscale}
Cw34 tailr1 vss {cwire*cscale}
Cw35 r1p vss {cwire*cscale}
Cw36 r1n vss {cwire*cscale}
Cw37 tailr2 vss {cwire*cscale}
Cw38 r2p vss {cwire*cscale}
Cw39 r2n vss {cwire*cscale}
Cw40 tailr3 vss {cwire*cscale}
Cw41 r3p vss {cwire*cscale}
Cw42 r3n vss {cwire*cscale}
Cw43 tailr4 vss {cwire*cscale}
Cw44 r4p vss {cwire*cscale}
Cw45 r4n vss {cwire*cscale}
Cw46 tailr5 vss {cwire*cscale}
Cw47 r5p vss {cwire*cscale}
Cw48 r5n vss {cwire*cscale}
Cw49 tailr6 vss {cwire*cscale}
Cw50 r6p vss {cwire*cscale}
Cw51 r6n vss {cwire*cscale}
Cw52 errx vss {cwire*cscale}
Cw53 erry vss {cwire*cscale}
Cw54 prex vss {cwire*cscale}
Cw55 prey vss {cwire*cscale}
Cw56 pretail vss {cwire*cscale}
Cw57 pre2x vss {cwire*cscale}
Cw58 pre2y vss {cwire*cscale}
Cw59 pre2tail vss {cwire*cscale}
Cw60 pre3x vss {cwire*cscale}
Cw61 pre3y vss {cwire*cscale}
Cw62 pre3tail vss {cwire*cscale}
Cw63 pre4x vss {cwire*cscale}
Cw64 pre4y vss {cwire*cscale}
Cw65 pre4tail vss {cwire*cscale}
Cw66 errm vss {cwire*cscale}
Cw67 errtail vss {cwire*cscale}
Cw68 senp vss {cwire*cscale}
Cw69 senn vss {cwire*cscale}
Cw70 oe1p vss {cwire*cscale}
Cw71 oe1n vss {cwire*cscale}
Cw72 ostail1 vss {cwire*cscale}
Cw73 oe2p vss {cwire*cscale}
Cw74 oe2n vss {cwire*cscale}
Cw75 ostail2 vss {cwire*cscale}
Cw77 injtail3 vss {cwire*cscale}
Cw78 injtail5 vss {cwire*cscale}
Cw79 injtail2 vss {cwire*cscale}
Cw80 injtail4 vss {cwire*cscale}
.ends dly_stage
