* thr_dac: sign and 6-bit magnitude threshold for the slicer's threshold pair
* Device names start with N because the models load through OSDI. Junctions: 54 nm x 27 nm diffusion a fin.

* magnitude bit, buffered, with its conductance to up and its inverse to dn
.subckt thr_bit b up dn vdd vss fins=1 ohms=1meg
Nin nb b vss vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Nip nb b vdd vdd pmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Njn bb nb vss vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Njp bb nb vdd vdd pmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Ru up bb {ohms*rscale}
Rd dn nb {ohms*rscale}
Cwnb nb vss {cwire*cscale}
Cwbb bb vss {cwire*cscale}
.ends thr_bit

* transmission gate
.subckt thr_tgate a b on off vdd vss
Nn a on b vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Np a off b vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
.ends thr_tgate

.subckt thr_dac s b5 b4 b3 b2 b1 b0 thp thn vdd vss

* The magnitude pulls up and dn apart by binary conductances to the bit levels. up takes each bit
* and dn its inverse, and dn's fixed pull-up is short by the bits' total conductance, so code 0
* gives up = dn at the common mode with equal source resistance on both.

* magnitude bits, bit 0 being 0.24/63 of the 50k source conductance
Xb0 b0 up dn vdd vss thr_bit fins=1 ohms=13.12meg
Xb1 b1 up dn vdd vss thr_bit fins=1 ohms=6.562meg
Xb2 b2 up dn vdd vss thr_bit fins=1 ohms=3.281meg
Xb3 b3 up dn vdd vss thr_bit fins=1 ohms=1.641meg
Xb4 b4 up dn vdd vss thr_bit fins=2 ohms=820.3k $ wider buffers on the lowest resistors keep Ron under 1 %
Xb5 b5 up dn vdd vss thr_bit fins=4 ohms=410.2k

* common mode, 0.73*vdd with 50k on each side
Ruu up vdd {68.49k*rscale}
Rud up vss {1.667meg*rscale}
Rdu dn vdd {102k*rscale}
Rdd dn vss {185.2k*rscale}

* sign, s high puts up on thp (a positive threshold)
Nisn sb s vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nisp sb s vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Xpu thp up s sb vdd vss thr_tgate
Xnd thn dn s sb vdd vss thr_tgate
Xpd thp dn sb s vdd vss thr_tgate
Xnu thn up sb s vdd vss thr_tgate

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
Cwb1 b1 vss {cwire*cscale}
Cwb2 b2 vss {cwire*cscale}
Cwb3 b3 vss {cwire*cscale}
Cwb4 b4 vss {cwire*cscale}
Cwb5 b5 vss {cwire*cscale}
.ends thr_dac
