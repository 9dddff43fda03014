* slicer: StrongARM latch with a set-reset output latch, threshold pair and 7-bit offset trim
* Device names start with N because the models load through OSDI. Junctions: 54 nm x 27 nm diffusion a fin.
* Each transistor's delvtrand is a parameter, zero unless a mismatch testbench sets it.
.subckt slicer inp inn thp thn ck outp outn trm6 trm5 trm4 trm3 trm2 trm1 trm0 vdd vss
+ dvt_tail=0 dvt_inp=0 dvt_inn=0 dvt_thn=0 dvt_thp=0 dvt_latna=0 dvt_latnb=0 dvt_latpa=0
+ dvt_latpb=0 dvt_rstxa=0 dvt_rstxb=0 dvt_rstda=0 dvt_rstdb=0 dvt_sgn=0 dvt_sgp=0 dvt_ga0n=0
+ dvt_ga0p=0 dvt_ga0z=0 dvt_ta0=0 dvt_gb0n=0 dvt_gb0p=0 dvt_gb0z=0 dvt_tb0=0 dvt_ga1n=0
+ dvt_ga1p=0 dvt_ga1z=0 dvt_ta1=0 dvt_gb1n=0 dvt_gb1p=0 dvt_gb1z=0 dvt_tb1=0 dvt_ga2n=0
+ dvt_ga2p=0 dvt_ga2z=0 dvt_ta2=0 dvt_gb2n=0 dvt_gb2p=0 dvt_gb2z=0 dvt_tb2=0 dvt_ga3n=0
+ dvt_ga3p=0 dvt_ga3z=0 dvt_ta3=0 dvt_gb3n=0 dvt_gb3p=0 dvt_gb3z=0 dvt_tb3=0 dvt_ga4n=0
+ dvt_ga4p=0 dvt_ga4z=0 dvt_ta4=0 dvt_gb4n=0 dvt_gb4p=0 dvt_gb4z=0 dvt_tb4=0 dvt_ga5n=0
+ dvt_ga5p=0 dvt_ga5z=0 dvt_ta5=0 dvt_gb5n=0 dvt_gb5p=0 dvt_gb5z=0 dvt_tb5=0 dvt_ixan=0
+ dvt_ixap=0 dvt_ixbn=0 dvt_ixbp=0 dvt_upa=0 dvt_upb=0 dvt_dna=0 dvt_dnb=0 dvt_kpa=0
+ dvt_kna=0 dvt_kpb=0 dvt_knb=0

* clocked tail
Ntail tail ck vss vss nmos_lvt l=20n nfin=32 asej={32*1.46e-15} adej={32*1.46e-15} psej={32*1.08e-7} pdej={32*1.08e-7} delvtrand={dvt_tail} $ wide, so the common source drops at once

* main pair
Ninp da inp tail vss nmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7} delvtrand={dvt_inp} $ slvt for 5 mV in 40 ps at 0.45 V common mode, ss
Ninn db inn tail vss nmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7} delvtrand={dvt_inn}

* threshold pair, crossed so that thp-thn subtracts from inp-inn
Nthn da thn tail vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={dvt_thn} $ 3/4 of the main pair, against 336 mV of thr_dac swing at tt
Nthp db thp tail vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={dvt_thp}

* regenerative latch
Nlatna xa xb da vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={dvt_latna}
Nlatnb xb xa db vss nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={6*1.08e-7} pdej={6*1.08e-7} delvtrand={dvt_latnb}
Nlatpa xa xb vdd vdd pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_latpa}
Nlatpb xb xa vdd vdd pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_latpb}

* reset while ck is low
Nrstxa xa ck vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={dvt_rstxa}
Nrstxb xb ck vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={dvt_rstxb}
Nrstda da ck vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={dvt_rstda}
Nrstdb db ck vdd vdd pmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={3*1.08e-7} pdej={3*1.08e-7} delvtrand={dvt_rstdb}

* offset trim
* Each leg sinks (V(da)-V(tail))/R from one side during evaluation only, so it draws no static current.
* trm6 high puts the legs on da, which favours outp and lowers the trip point. trm6 low raises it.
* Leg resistors are binary once the switch's own resistance (about 5 k a fin at tt) is counted in,
* and bits 2 and 5 sit 10 and 8.5 % lower still, fitted to the bit weights measured at tt and ss,
* so the code stays monotonic across the MSB step.
* A leg's gate takes the bit through a transmission gate on its own side's sign and is grounded
* otherwise. We avoid series stacks here, because a node between two off fins has no DC path and
* stops the operating point.
Nsgn trm6b trm6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_sgn}
Nsgp trm6b trm6 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_sgp}
Nga0n ga0 trm6 trm0 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga0n}
Nga0p ga0 trm6b trm0 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga0p}
Nga0z ga0 trm6b vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga0z}
Rta0 da ta0 {370000*rscale}
Nta0 ta0 ga0 tail vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ta0}
Ngb0n gb0 trm6b trm0 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb0n}
Ngb0p gb0 trm6 trm0 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb0p}
Ngb0z gb0 trm6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb0z}
Rtb0 db tb0 {370000*rscale}
Ntb0 tb0 gb0 tail vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_tb0}
Nga1n ga1 trm6 trm1 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga1n}
Nga1p ga1 trm6b trm1 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga1p}
Nga1z ga1 trm6b vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga1z}
Rta1 da ta1 {182500*rscale}
Nta1 ta1 ga1 tail vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ta1}
Ngb1n gb1 trm6b trm1 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb1n}
Ngb1p gb1 trm6 trm1 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb1p}
Ngb1z gb1 trm6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb1z}
Rtb1 db tb1 {182500*rscale}
Ntb1 tb1 gb1 tail vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_tb1}
Nga2n ga2 trm6 trm2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga2n}
Nga2p ga2 trm6b trm2 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga2p}
Nga2z ga2 trm6b vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga2z}
Rta2 da ta2 {79875*rscale}
Nta2 ta2 ga2 tail vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ta2}
Ngb2n gb2 trm6b trm2 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb2n}
Ngb2p gb2 trm6 trm2 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb2p}
Ngb2z gb2 trm6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb2z}
Rtb2 db tb2 {79875*rscale}
Ntb2 tb2 gb2 tail vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_tb2}
Nga3n ga3 trm6 trm3 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga3n}
Nga3p ga3 trm6b trm3 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga3p}
Nga3z ga3 trm6b vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga3z}
Rta3 da ta3 {44375*rscale}
Nta3 ta3 ga3 tail vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_ta3}
Ngb3n gb3 trm6b trm3 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb3n}
Ngb3p gb3 trm6 trm3 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb3p}
Ngb3z gb3 trm6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb3z}
Rtb3 db tb3 {44375*rscale}
Ntb3 tb3 gb3 tail vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_tb3}
Nga4n ga4 trm6 trm4 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga4n}
Nga4p ga4 trm6b trm4 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga4p}
Nga4z ga4 trm6b vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga4z}
Rta4 da ta4 {22187.5*rscale}
Nta4 ta4 ga4 tail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_ta4}
Ngb4n gb4 trm6b trm4 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb4n}
Ngb4p gb4 trm6 trm4 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb4p}
Ngb4z gb4 trm6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb4z}
Rtb4 db tb4 {22187.5*rscale}
Ntb4 tb4 gb4 tail vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_tb4}
Nga5n ga5 trm6 trm5 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga5n}
Nga5p ga5 trm6b trm5 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga5p}
Nga5z ga5 trm6b vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_ga5z}
Rta5 da ta5 {10150.8*rscale}
Nta5 ta5 ga5 tail vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7} delvtrand={dvt_ta5}
Ngb5n gb5 trm6b trm5 vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb5n}
Ngb5p gb5 trm6 trm5 vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb5p}
Ngb5z gb5 trm6 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_gb5z}
Rtb5 db tb5 {10150.8*rscale}
Ntb5 tb5 gb5 tail vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={8*1.08e-7} pdej={8*1.08e-7} delvtrand={dvt_tb5}

* set-reset latch
* xa pulls outp up directly and, through its inverter, pulls outn down. Every gate on xa and xb is
* in the same state after reset, so the held decision loads both sides alike and leaves no memory.
Nixan xai xa vss vss nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_ixan}
Nixap xai xa vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_ixap}
Nixbn xbi xb vss vss nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_ixbn}
Nixbp xbi xb vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_ixbp}
Nupa outp xa vdd vdd pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_upa}
Nupb outn xb vdd vdd pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_upb}
Ndna outn xai vss vss nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_dna}
Ndnb outp xbi vss vss nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_dnb}

* keeper, weak against the drivers
Nkpa outp outn vdd vdd pmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_kpa} $ rvt, a quarter of a driver or less
Nkna outp outn vss vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_kna}
Nkpb outn outp vdd vdd pmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_kpb}
Nknb outn outp vss vss nmos_rvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_knb}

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
Cwtrm6b trm6b vss {cwire*cscale}
Cwtrm0 trm0 vss {cwire*cscale}
Cwtrm1 trm1 vss {cwire*cscale}
Cwtrm2 trm2 vss {cwire*cscale}
Cwtrm3 trm3 vss {cwire*cscale}
Cwtrm4 trm4 vss {cwire*cscale}
Cwtrm5 trm5 vss {cwire*cscale}
Cwtrm6 trm6 vss {cwire*cscale}
Cwta0 ta0 vss {cwire*cscale}
Cwga0 ga0 vss {cwire*cscale}
Cwtb0 tb0 vss {cwire*cscale}
Cwgb0 gb0 vss {cwire*cscale}
Cwta1 ta1 vss {cwire*cscale}
Cwga1 ga1 vss {cwire*cscale}
Cwtb1 tb1 vss {cwire*cscale}
Cwgb1 gb1 vss {cwire*cscale}
Cwta2 ta2 vss {cwire*cscale}
Cwga2 ga2 vss {cwire*cscale}
Cwtb2 tb2 vss {cwire*cscale}
Cwgb2 gb2 vss {cwire*cscale}
Cwta3 ta3 vss {cwire*cscale}
Cwga3 ga3 vss {cwire*cscale}
Cwtb3 tb3 vss {cwire*cscale}
Cwgb3 gb3 vss {cwire*cscale}
Cwta4 ta4 vss {cwire*cscale}
Cwga4 ga4 vss {cwire*cscale}
Cwtb4 tb4 vss {cwire*cscale}
Cwgb4 gb4 vss {cwire*cscale}
Cwta5 ta5 vss {cwire*cscale}
Cwga5 ga5 vss {cwire*cscale}
Cwtb5 tb5 vss {cwire*cscale}
Cwgb5 gb5 vss {cwire*cscale}
.ends slicer
