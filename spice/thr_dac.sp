* thr_dac: sign and 6-bit magnitude threshold for the slicer's threshold pair
* Written by generators/thr_dac.py, so edit that and run it again.
* Device names start with N because the models load through OSDI. Junctions: 54 nm x 27 nm diffusion a fin.
* Each transistor's delvtrand is a parameter, zero unless a mismatch testbench sets it.
.subckt thr_dac s b5 b4 b3 b2 b1 b0 thp thn vdd vss
+ dvt_i0n=0 dvt_i0p=0 dvt_j0n=0 dvt_j0p=0 dvt_i1n=0 dvt_i1p=0 dvt_j1n=0 dvt_j1p=0
+ dvt_i2n=0 dvt_i2p=0 dvt_j2n=0 dvt_j2p=0 dvt_i3n=0 dvt_i3p=0 dvt_j3n=0 dvt_j3p=0
+ dvt_i4n=0 dvt_i4p=0 dvt_j4n=0 dvt_j4p=0 dvt_i5n=0 dvt_i5p=0 dvt_j5n=0 dvt_j5p=0
+ dvt_isn=0 dvt_isp=0 dvt_tpun=0 dvt_tpup=0 dvt_tndn=0 dvt_tndp=0 dvt_tpdn=0 dvt_tpdp=0
+ dvt_tnun=0 dvt_tnup=0

* The magnitude pulls up and dn apart by binary conductances to the bit levels. up takes each bit
* and dn its inverse, and dn's fixed pull-up is short by the bits' total conductance, so code 0
* gives up = dn at the common mode with equal source resistance on both.

* bit buffers
Ni0n nb0 b0 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_i0n}
Ni0p nb0 b0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_i0p}
Nj0n bb0 nb0 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_j0n}
Nj0p bb0 nb0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_j0p}
Ni1n nb1 b1 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_i1n}
Ni1p nb1 b1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_i1p}
Nj1n bb1 nb1 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_j1n}
Nj1p bb1 nb1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_j1p}
Ni2n nb2 b2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_i2n}
Ni2p nb2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_i2p}
Nj2n bb2 nb2 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_j2n}
Nj2p bb2 nb2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_j2p}
Ni3n nb3 b3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_i3n}
Ni3p nb3 b3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_i3p}
Nj3n bb3 nb3 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_j3n}
Nj3p bb3 nb3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_j3p}
Ni4n nb4 b4 vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_i4n}
Ni4p nb4 b4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_i4p}
Nj4n bb4 nb4 vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_j4n}
Nj4p bb4 nb4 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_j4p}
Ni5n nb5 b5 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_i5n}
Ni5p nb5 b5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_i5p}
Nj5n bb5 nb5 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_j5n}
Nj5p bb5 nb5 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7} delvtrand={dvt_j5p}

* binary conductances
Ru0 up bb0 {1.312e+07*rscale}
Rd0 dn nb0 {1.312e+07*rscale}
Ru1 up bb1 {6.562e+06*rscale}
Rd1 dn nb1 {6.562e+06*rscale}
Ru2 up bb2 {3.281e+06*rscale}
Rd2 dn nb2 {3.281e+06*rscale}
Ru3 up bb3 {1.641e+06*rscale}
Rd3 dn nb3 {1.641e+06*rscale}
Ru4 up bb4 {8.203e+05*rscale}
Rd4 dn nb4 {8.203e+05*rscale}
Ru5 up bb5 {4.102e+05*rscale}
Rd5 dn nb5 {4.102e+05*rscale}

* common mode
Ruu up vdd {6.849e+04*rscale}
Rud up vss {1.667e+06*rscale}
Rdu dn vdd {1.02e+05*rscale}
Rdd dn vss {1.852e+05*rscale}

* sign: s high puts up on thp, a positive threshold
Nisn sb s vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_isn}
Nisp sb s vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7} delvtrand={dvt_isp}
Ntpun thp s up vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_tpun}
Ntpup thp sb up vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_tpup}
Ntndn thn s dn vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_tndn}
Ntndp thn sb dn vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_tndp}
Ntpdn thp sb dn vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_tpdn}
Ntpdp thp s dn vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_tpdp}
Ntnun thn sb up vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_tnun}
Ntnup thn s up vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7} delvtrand={dvt_tnup}

* decoupling against the slicers' kickback
Cdp thp vss {200f*cscale}
Cdn thn vss {200f*cscale}

* wire load
Cws s vss {cwire*cscale}
Cwsb sb vss {cwire*cscale}
Cwthp thp vss {cwire*cscale}
Cwthn thn vss {cwire*cscale}
Cwup up vss {cwire*cscale}
Cwdn dn vss {cwire*cscale}
Cwb0 b0 vss {cwire*cscale}
Cwnb0 nb0 vss {cwire*cscale}
Cwbb0 bb0 vss {cwire*cscale}
Cwb1 b1 vss {cwire*cscale}
Cwnb1 nb1 vss {cwire*cscale}
Cwbb1 bb1 vss {cwire*cscale}
Cwb2 b2 vss {cwire*cscale}
Cwnb2 nb2 vss {cwire*cscale}
Cwbb2 bb2 vss {cwire*cscale}
Cwb3 b3 vss {cwire*cscale}
Cwnb3 nb3 vss {cwire*cscale}
Cwbb3 bb3 vss {cwire*cscale}
Cwb4 b4 vss {cwire*cscale}
Cwnb4 nb4 vss {cwire*cscale}
Cwbb4 bb4 vss {cwire*cscale}
Cwb5 b5 vss {cwire*cscale}
Cwnb5 nb5 vss {cwire*cscale}
Cwbb5 bb5 vss {cwire*cscale}
.ends thr_dac
