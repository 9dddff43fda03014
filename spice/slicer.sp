* slicer: StrongARM latch with a set-reset output latch, threshold pair and 8-bit offset trim
* Device names start with N because the models load through OSDI. Junctions: 54 nm x 27 nm diffusion a fin.

* magnitude bit, buffered, with its conductance to up and its inverse to dn
.subckt slicer_trim_bit b up dn vdd vss fins=1 ohms=1meg
Nin nb b vss vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Nip nb b vdd vdd pmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Njn bb nb vss vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Njp bb nb vdd vdd pmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Ru up bb {ohms*rscale}
Rd dn nb {ohms*rscale}
Cwnb nb vss {cwire*cscale}
Cwbb bb vss {cwire*cscale}
.ends slicer_trim_bit

* transmission gate
.subckt slicer_trim_tgate a b on off vdd vss
Nn a on b vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Np a off b vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
.ends slicer_trim_tgate

.subckt slicer_trim_dac s b6 b5 b4 b3 b2 b1 b0 tdp tdn vdd vss

* thr_dac's network with a seventh bit. The seven bits share the same 0.24 of the source
* conductance, so the full-scale swing is thr_dac's and the step half of it. The trim pair is twice
* as wide to keep the trip-point step. A full step on the 3-fin pair would need nearly rail-to-rail
* gates around a lower common mode, where the pair's gain halves.

* magnitude bits, bit 0 being 0.24/127 of the 50k source conductance
Xb0 b0 up dn vdd vss slicer_trim_bit fins=1 ohms=26.46meg
Xb1 b1 up dn vdd vss slicer_trim_bit fins=1 ohms=13.23meg
Xb2 b2 up dn vdd vss slicer_trim_bit fins=1 ohms=6.615meg
Xb3 b3 up dn vdd vss slicer_trim_bit fins=1 ohms=3.307meg
* From bit 4 up the buffers' fins follow the conductance, so every upper bit loses the same share
* to its buffer's resistance and the carry from 63 to 64 keeps its step.
Xb4 b4 up dn vdd vss slicer_trim_bit fins=2 ohms=1.654meg
Xb5 b5 up dn vdd vss slicer_trim_bit fins=4 ohms=826.8k
Xb6 b6 up dn vdd vss slicer_trim_bit fins=8 ohms=413.4k

* common mode, 0.73*vdd with 50k on each side
Ruu up vdd {68.49k*rscale}
Rud up vss {1.667meg*rscale}
Rdu dn vdd {102k*rscale}
Rdd dn vss {185.2k*rscale}

* sign, s high puts up on tdp
Nisn sb s vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nisp sb s vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Xpu tdp up s sb vdd vss slicer_trim_tgate
Xnd tdn dn s sb vdd vss slicer_trim_tgate
Xpd tdp dn sb s vdd vss slicer_trim_tgate
Xnu tdn up sb s vdd vss slicer_trim_tgate

* decoupling against the kickback of the trim pair
Cdp tdp vss {400f*cscale} $ twice thr_dac's, for a pair twice as wide
Cdn tdn vss {400f*cscale}

* wire load
Cws s vss {cwire*cscale}
Cwsb sb vss {cwire*cscale}
Cwtdp tdp vss {cwire*cscale}
Cwtdn tdn vss {cwire*cscale}
Cwup up vss {cwire*cscale}
Cwdn dn vss {cwire*cscale}
Cwb0 b0 vss {cwire*cscale}
Cwb1 b1 vss {cwire*cscale}
Cwb2 b2 vss {cwire*cscale}
Cwb3 b3 vss {cwire*cscale}
Cwb4 b4 vss {cwire*cscale}
Cwb5 b5 vss {cwire*cscale}
Cwb6 b6 vss {cwire*cscale}
.ends slicer_trim_dac

.subckt slicer inp inn thp thn ck outp outn trm7 trm6 trm5 trm4 trm3 trm2 trm1 trm0 vdd vss

* clocked tail
Ntail tail ck vss vss nmos_lvt l=20n nfin=64 asej={40*1.46e-15} adej={32*1.46e-15} psej={40*1.08e-07} pdej={32*1.08e-07} $ 64 fins win back the delay that the full reset below costs

* main pair
Ninp da inp tail vss nmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07} $ slvt for 5 mV in 40 ps at 0.45 V common mode, ss
Ninn db inn tail vss nmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}

* threshold pair, crossed so that thp-thn subtracts from inp-inn
Nthn da thn tail vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07} $ 3/4 of the main pair, against 336 mV of thr_dac swing at tt
Nthp db thp tail vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}

* regenerative latch
Nlatna xa xb da vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nlatnb xb xa db vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nlatpa xa xb vdd vdd pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Nlatpb xb xa vdd vdd pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}

* reset while ck is low
Nrstxa xa ck vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Nrstxb xb ck vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Nrstda da ck vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07} $ six fins, so da and db reach vdd within the low half at ss
Nrstdb db ck vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}

* equaliser
* A residue of the last decision on da and db used to outweigh a 2 mV input at ss, so the slicer
* alternated. Full reset and the equaliser remove it.
* one finger, so da and db carry equal diffusions
Neqd da ck db vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-07} pdej={4*1.08e-07}

* offset trim
* A second pair beside the main pair, driven by its own DAC from the trim code. trm7 high lowers
* the trip point. The step is 1.7 mV at ss and 2.2 mV at ff, because the DAC's common mode follows
* vdd and the input's does not.
Xtrim trm7 trm6 trm5 trm4 trm3 trm2 trm1 trm0 tdp tdn vdd vss slicer_trim_dac
Ntda da tdp tail vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07} $ 3/4 of the main pair against the DAC's half-size step
Ntdb db tdn tail vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}

* set-reset latch
* xa pulls outp up directly and, through its inverter, pulls outn down. Every gate on xa and xb is
* in the same state after reset, so the held decision loads both sides alike and leaves no memory.
Nixan xai xa vss vss nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nixap xai xa vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nixbn xbi xb vss vss nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nixbp xbi xb vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nupa outp xa vdd vdd pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Nupb outn xb vdd vdd pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Ndna outn xai vss vss nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Ndnb outp xbi vss vss nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}

* keeper, weak against the drivers
Nkpa outp outn vdd vdd pmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07} $ rvt, a quarter of a driver or less
Nkna outp outn vss vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nkpb outn outp vdd vdd pmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nknb outn outp vss vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}

* wire load
Cwinp inp vss {cwire*cscale}
Cwinn inn vss {cwire*cscale}
Cwthp thp vss {cwire*cscale}
Cwthn thn vss {cwire*cscale}
Cwck ck vss {cwire*cscale}
Cwoutp outp vss {cwire*cscale}
Cwoutn outn vss {cwire*cscale}
Cwtail tail vss {cwire*cscale}
Cwda da vss {cwire*cscale}
Cwdb db vss {cwire*cscale}
Cwxa xa vss {cwire*cscale}
Cwxb xb vss {cwire*cscale}
Cwxai xai vss {cwire*cscale}
Cwxbi xbi vss {cwire*cscale}
Cwtrm0 trm0 vss {cwire*cscale}
Cwtrm1 trm1 vss {cwire*cscale}
Cwtrm2 trm2 vss {cwire*cscale}
Cwtrm3 trm3 vss {cwire*cscale}
Cwtrm4 trm4 vss {cwire*cscale}
Cwtrm5 trm5 vss {cwire*cscale}
Cwtrm6 trm6 vss {cwire*cscale}
Cwtrm7 trm7 vss {cwire*cscale}
Cwtdp tdp vss {cwire*cscale}
Cwtdn tdn vss {cwire*cscale}
.ends slicer
