* dly_stage: one T/2 stage of the delay line, six CML cells under a replica gain loop and an offset loop

* trim driver
.subckt dly_trim_driver in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Np out in vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
.ends dly_trim_driver

* CML delay cell
.subckt dly_cell inp inn outp outn nbias vctl vdd vss params: fins=6 rload=2128.0
Ninp outn inp tail vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Ninn outp inn tail vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Ntail tail nbias vss vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Naux tail vctl vss vss nmos_rvt l=20n nfin={3*fins} asej={((3*fins)/2+(3*fins)/(2*ceil((3*fins)/16)))*1.46e-15} adej={max((3*fins)/2,1)*1.46e-15} psej={((3*fins)/2+(3*fins)/(2*ceil((3*fins)/16)))*1.08e-07} pdej={max((3*fins)/2,1)*1.08e-07}
Rloadp vdd outp {rload*rscale}
Rloadn vdd outn {rload*rscale}
Cw0 tail vss {cwire*cscale}
.ends dly_cell

* trim capacitors of one cell
* Trim MOS capacitors of 3/6/12/24 fins a side have the gate on the output and the inverted
* trim bit on source and drain. The body stays at vss, because the body of a bulk FinFET is the
* substrate and cannot follow the trim bit.
.subckt dly_trim outp outn trimb3 trimb2 trimb1 trimb0 vss
Ncapp0 trimb0 outp trimb0 vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ncapp1 trimb1 outp trimb1 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Ncapp2 trimb2 outp trimb2 vss nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Ncapp3 trimb3 outp trimb3 vss nmos_lvt l=20n nfin=24 asej={18*1.46e-15} adej={12*1.46e-15} psej={18*1.08e-07} pdej={12*1.08e-07}
Ncapn0 trimb0 outn trimb0 vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Ncapn1 trimb1 outn trimb1 vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Ncapn2 trimb2 outn trimb2 vss nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Ncapn3 trimb3 outn trimb3 vss nmos_lvt l=20n nfin=24 asej={18*1.46e-15} adej={12*1.46e-15} psej={18*1.08e-07} pdej={12*1.08e-07}
.ends dly_trim

* pre-amplifier stage of the gain error
.subckt dly_preamp inp inn outp outn nbias vdd vss
Np outn inp tail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Nn outp inn tail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Ntail tail nbias vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Rp vdd outp {30000*rscale}
Rn vdd outn {30000*rscale}
Cw0 tail vss {cwire*cscale}
.ends dly_preamp

* unit of the first offset error pair
* rvt keeps the pair's source low enough for 0.1 V across it at ff, where the line common mode
* is highest.
.subckt dly_offset1_unit inp inn outp outn tail vss
Np outn inp tail vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nn outp inn tail vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
.ends dly_offset1_unit

* unit of the second offset error pair
.subckt dly_offset2_unit inp inn outp outn tail vss
Np outn inp tail vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nn outp inn tail vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
.ends dly_offset2_unit

* offset injector, slvt for tail headroom at ss
.subckt dly_injector outp outn inp inn nbias vss
Np outp inp tail vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nn outn inn tail vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Ntail tail nbias vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Cw0 tail vss {cwire*cscale}
.ends dly_injector

.subckt dly_stage inp inn outp outn trim3 trim2 trim1 trim0 nbias vdd vss

* Every cell has the same tail, fixed part from nbias and the rest from vctl. The loop sets vctl
* so that a 1/6-scale replica of the six cells has a DC gain of one, which holds the stage gain
* near 0.98 over process and temperature because gm*R alone moves by 2x across the corners.
* The replica's own mismatch is not cancelled. With 11 mV on every device its offset is several
* times the reference, so on a mismatched die the loop can sit at a rail.

* trim drivers, code up means more load and more delay
Xtrim0 trim0 trimb0 vdd vss dly_trim_driver
Xtrim1 trim1 trimb1 vdd vss dly_trim_driver
Xtrim2 trim2 trimb2 vdd vss dly_trim_driver
Xtrim3 trim3 trimb3 vdd vss dly_trim_driver

* cells
* Cells 1 to 5 are alike. The loop sets gm*R to about one, so the DC drop on R is 1/(gm/ID),
* 60 to 150 mV over the corners.
Xc1 inp inn c1p c1n nbias vctl vdd vss dly_cell fins=6 rload=2128.0
Xc2 c1p c1n c2p c2n nbias vctl vdd vss dly_cell fins=6 rload=2128.0
Xc3 c2p c2n c3p c3n nbias vctl vdd vss dly_cell fins=6 rload=2128.0
Xc4 c3p c3n c4p c4n nbias vctl vdd vss dly_cell fins=6 rload=2128.0
Xc5 c4p c4n c5p c5n nbias vctl vdd vss dly_cell fins=6 rload=2128.0
Xtrim_c1 c1p c1n trimb3 trimb2 trimb1 trimb0 vss dly_trim
Xtrim_c2 c2p c2n trimb3 trimb2 trimb1 trimb0 vss dly_trim
Xtrim_c3 c3p c3n trimb3 trimb2 trimb1 trimb0 vss dly_trim
Xtrim_c4 c4p c4n trimb3 trimb2 trimb1 trimb0 vss dly_trim
Xtrim_c5 c5p c5n trimb3 trimb2 trimb1 trimb0 vss dly_trim
* Four times the width at a quarter of R, because this cell drives a tap and the next stage.
Xc6 c5p c5n outp outn nbias vctl vdd vss dly_cell fins=24 rload=532.0

* replica input from a dummy replica cell with its loads 16 % apart, so the reference sits at the
* chain's own common mode at every corner and is 28 mV at tt. The loop's systematic offset is a
* quarter of a millivolt at ff and 100 C, which a 14 mV reference turned into 3.5 % of stage gain.
Nrefa refp refcm tailref vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nrefb refn refcm tailref vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Ntailref tailref nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nauxref tailref vctl vss vss nmos_rvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Rrefp vdd refp {10810.0*rscale}
Rrefn vdd refn {14927.0*rscale}
Rrefcmp refp refcm {1e6*rscale}
Rrefcmn refn refcm {1e6*rscale}

* replica chain at 1/6 scale, loads 0.8% high to cancel compression, the error resistors and the
* injectors' load on the main cells
Xr1 refp refn r1p r1n nbias vctl vdd vss dly_cell fins=1 rload=12868.0
Xr2 r1p r1n r2p r2n nbias vctl vdd vss dly_cell fins=1 rload=12868.0
Xr3 r2p r2n r3p r3n nbias vctl vdd vss dly_cell fins=1 rload=12868.0
Xr4 r3p r3n r4p r4n nbias vctl vdd vss dly_cell fins=1 rload=12868.0
Xr5 r4p r4n r5p r5n nbias vctl vdd vss dly_cell fins=1 rload=12868.0
Xr6 r5p r5n r6p r6n nbias vctl vdd vss dly_cell fins=4 rload=3217.1

* gain error, errx-erry is half of (chain output - chain input)
Rsumxa r6p errx {100000*rscale}
Rsumxb refn errx {100000*rscale}
Rsumya r6n erry {100000*rscale}
Rsumyb refp erry {100000*rscale}
Xpre1 errx erry prex prey nbias vdd vss dly_preamp

* three more resistor-loaded gain stages, about 100 in all, so the output amplifier's
* systematic offset stays well under 0.1 mV at errx-erry (1% of stage gain)
Xpre2 prex prey pre2x pre2y nbias vdd vss dly_preamp
Xpre3 pre2x pre2y pre3x pre3y nbias vdd vss dly_preamp
Xpre4 pre3x pre3y pre4x pre4y nbias vdd vss dly_preamp

* output amplifier, vctl rises while the chain gain is low
* A quarter of its first size (8-fin pairs, 4-fin tail) at the same current density, so vctl and
* the loop's DC gain are unchanged while its transconductance, and the loop's crossover, fall by four.
Nerrd errm pre4y errtail vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nerro vctl pre4x errtail vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nerrtail errtail nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nerrmd errm errm vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nerrmo vctl errm vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
* dominant pole of the loop
* 1 pF with the full-size amplifier crossed over at 2.4 GHz at ff with no phase margin, and the loop
* rang. With 6 pF the crossover is at most 0.7 GHz with at least 65 degrees of margin on every
* mismatch seed at tt, ss and ff, where the replica chain and preamplifiers (about 0.1 ns of lag)
* cost 25 degrees.
Cctl vctl vss {6e-12*cscale}

* offset loop
* The output is sensed through an RC at 4 kHz and the correction goes into the loads of cells
* 2 to 5, so each stage output carries only the loop's own offset, whatever comes from upstream.
Rsensep outp senp {2e6*rscale}
Rsensen outn senn {2e6*rscale}
Csense senp senn {10e-12*cscale}

* first error pair, 48 one-fin units a side so its offset averages to about 2.3 mV. Sixteen gave
* a 14 mV tap offset on one of three seeds at tt and 24 mV at ff. The pair runs at about a tenth
* of a microamp a fin, so keep its loads at 80 kohm or the drains meet the source.
Xosa1 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa2 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa3 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa4 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa5 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa6 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa7 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa8 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa9 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa10 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa11 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa12 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa13 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa14 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa15 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa16 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa17 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa18 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa19 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa20 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa21 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa22 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa23 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa24 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa25 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa26 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa27 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa28 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa29 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa30 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa31 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa32 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa33 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa34 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa35 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa36 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa37 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa38 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa39 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa40 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa41 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa42 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa43 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa44 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa45 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa46 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa47 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Xosa48 senp senn oe1p oe1n ostail1 vss dly_offset1_unit
Nostail1 ostail1 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Ros1p vdd oe1p {80000*rscale}
Ros1n vdd oe1n {80000*rscale}

* second error stage, sixteen units a side so its offset over the first stage's gain is about 1 mV
Xosb1 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb2 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb3 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb4 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb5 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb6 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb7 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb8 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb9 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb10 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb11 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb12 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb13 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb14 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb15 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Xosb16 oe1p oe1n oe2p oe2n ostail2 vss dly_offset2_unit
Nostail2 ostail2 nbias vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Ros2p vdd oe2p {100000*rscale}
Ros2n vdd oe2n {100000*rscale}
* holds the injector gates quiet, or Cgd couples the cells to each other through them
Cos2p oe2p vss {0.25e-12*cscale}
Cos2n oe2n vss {0.25e-12*cscale}

* injectors
* A rising output draws more current from the positive loads. Spreading them over cells 2 to 5
* keeps each cell's common-mode drop near 11 mV, and cell 1 gets none because it already sits at
* the termination's higher common mode at ss.
Xinj2 c2p c2n oe2p oe2n nbias vss dly_injector
Xinj3 c3p c3n oe2p oe2n nbias vss dly_injector
Xinj4 c4p c4n oe2p oe2n nbias vss dly_injector
Xinj5 c5p c5n oe2p oe2n nbias vss dly_injector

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
Cw15 c1p vss {cwire*cscale}
Cw16 c1n vss {cwire*cscale}
Cw17 c2p vss {cwire*cscale}
Cw18 c2n vss {cwire*cscale}
Cw19 c3p vss {cwire*cscale}
Cw20 c3n vss {cwire*cscale}
Cw21 c4p vss {cwire*cscale}
Cw22 c4n vss {cwire*cscale}
Cw23 c5p vss {cwire*cscale}
Cw24 c5n vss {cwire*cscale}
Cw25 refp vss {cwire*cscale}
Cw26 refn vss {cwire*cscale}
Cw27 refcm vss {cwire*cscale}
Cw28 tailref vss {cwire*cscale}
Cw29 r1p vss {cwire*cscale}
Cw30 r1n vss {cwire*cscale}
Cw31 r2p vss {cwire*cscale}
Cw32 r2n vss {cwire*cscale}
Cw33 r3p vss {cwire*cscale}
Cw34 r3n vss {cwire*cscale}
Cw35 r4p vss {cwire*cscale}
Cw36 r4n vss {cwire*cscale}
Cw37 r5p vss {cwire*cscale}
Cw38 r5n vss {cwire*cscale}
Cw39 r6p vss {cwire*cscale}
Cw40 r6n vss {cwire*cscale}
Cw41 errx vss {cwire*cscale}
Cw42 erry vss {cwire*cscale}
Cw43 prex vss {cwire*cscale}
Cw44 prey vss {cwire*cscale}
Cw45 pre2x vss {cwire*cscale}
Cw46 pre2y vss {cwire*cscale}
Cw47 pre3x vss {cwire*cscale}
Cw48 pre3y vss {cwire*cscale}
Cw49 pre4x vss {cwire*cscale}
Cw50 pre4y vss {cwire*cscale}
Cw51 errm vss {cwire*cscale}
Cw52 errtail vss {cwire*cscale}
Cw53 senp vss {cwire*cscale}
Cw54 senn vss {cwire*cscale}
Cw55 oe1p vss {cwire*cscale}
Cw56 oe1n vss {cwire*cscale}
Cw57 ostail1 vss {cwire*cscale}
Cw58 oe2p vss {cwire*cscale}
Cw59 oe2n vss {cwire*cscale}
Cw60 ostail2 vss {cwire*cscale}
.ends dly_stage
