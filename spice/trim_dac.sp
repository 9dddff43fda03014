* trim_dac: sign and 7-bit magnitude for the slicer's offset trim pair
* Device names start with N because the models load through OSDI. Junctions: 54 nm x 27 nm diffusion a fin.

* magnitude bit, buffered, with its conductance to up and its inverse to dn
.subckt trim_bit b up dn vdd vss fins=1 ohms=1meg
Nin nb b vss vss nmos_lvt l=20n nfin={fins} asej={fins*1.46e-15} adej={fins*1.46e-15} psej={fins*1.08e-7} pdej={fins*1.08e-7}
Nip nb b vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*1.46e-15} adej={fins*1.46e-15} psej={fins*1.08e-7} pdej={fins*1.08e-7}
Njn bb nb vss vss nmos_lvt l=20n nfin={fins} asej={fins*1.46e-15} adej={fins*1.46e-15} psej={fins*1.08e-7} pdej={fins*1.08e-7}
Njp bb nb vdd vdd pmos_lvt l=20n nfin={fins} asej={fins*1.46e-15} adej={fins*1.46e-15} psej={fins*1.08e-7} pdej={fins*1.08e-7}
Ru up bb {ohms*rscale}
Rd dn nb {ohms*rscale}
Cwnb nb vss {cwire*cscale}
Cwbb bb vss {cwire*cscale}
.ends trim_bit

* transmission gate
.subckt trim_tgate a b on off vdd vss
Nn a on b vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Np a off b vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
.ends trim_tgate

.subckt trim_dac s b6 b5 b4 b3 b2 b1 b0 tdp tdn vdd vss

* The same network as thr_dac with one more bit. The bits share the 0.24 of the source conductance
* that thr_dac's six bits have, so the full-scale swing is the same and the step is half as large.
* The slicer's trim pair is twice as wide to match, which keeps the trip-point step and doubles the
* range without pushing the gates past the swing where the pair stays linear.

* magnitude bits, bit 0 being 0.24/127 of the 50k source conductance
Xb0 b0 up dn vdd vss trim_bit fins=1 ohms=26.46meg
Xb1 b1 up dn vdd vss trim_bit fins=1 ohms=13.23meg
Xb2 b2 up dn vdd vss trim_bit fins=1 ohms=6.615meg
Xb3 b3 up dn vdd vss trim_bit fins=1 ohms=3.307meg
* From bit 4 up the buffers' fins follow the conductance, so every upper bit loses the same share
* to its buffer's resistance and the carry from 63 to 64 keeps its step.
Xb4 b4 up dn vdd vss trim_bit fins=2 ohms=1.654meg
Xb5 b5 up dn vdd vss trim_bit fins=4 ohms=826.8k
Xb6 b6 up dn vdd vss trim_bit fins=8 ohms=413.4k

* common mode, 0.73*vdd with 50k on each side
Ruu up vdd {68.49k*rscale}
Rud up vss {1.667meg*rscale}
Rdu dn vdd {102k*rscale}
Rdd dn vss {185.2k*rscale}

* sign, s high puts up on tdp
Nisn sb s vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nisp sb s vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Xpu tdp up s sb vdd vss trim_tgate
Xnd tdn dn s sb vdd vss trim_tgate
Xpd tdp dn sb s vdd vss trim_tgate
Xnu tdn up sb s vdd vss trim_tgate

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
.ends trim_dac
