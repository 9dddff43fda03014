* des_1to4: half-rate 1:4 deserialiser with the 2 GHz divider, each half synchronous to its own shift clock

* inverter
.subckt des_inv i o vdd vss fins=1
Nn o i vss vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Np o i vdd vdd pmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
.ends des_inv

* transmission gate
.subckt des_tgate a b gn gp vdd vss fins=1
Nn b gn a vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Np b gp a vdd pmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
.ends des_tgate

* static latch, transparent while g is high
.subckt des_latch d x q g gb vdd vss fins=1
Xt d x g gb vdd vss des_tgate fins={fins}
Xi x q vdd vss des_inv fins={fins}

* keeper, a clocked inverter that drives only while gb is high
Npka p q vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Npkb x g p vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nnkb x gb n vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nnka n q vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}

Cw_p p vss {cwire*cscale}
Cw_n n vss {cwire*cscale}
.ends des_latch

* master-slave flop, captures d on the rising edge of c
* Every flop is a static master-slave with minimum fins (port buffers two), because no internal load
* exceeds a few fF. Dynamic flops were dropped because their floating nodes stop the DC solve.
.subckt des_dff d c cb q vdd vss
Xm d m mb cb c vdd vss des_latch
Xs mb s q c cb vdd vss des_latch

Cw_m m vss {cwire*cscale}
Cw_mb mb vss {cwire*cscale}
Cw_s s vss {cwire*cscale}
.ends des_dff

* flop with a 2-fin output buffer
.subckt des_dff_port d c cb q vdd vss
Xm d m mb cb c vdd vss des_latch
Xs mb s sb c cb vdd vss des_latch
Xo s q vdd vss des_inv fins=2

Cw_m m vss {cwire*cscale}
Cw_mb mb vss {cwire*cscale}
Cw_s s vss {cwire*cscale}
Cw_sb sb vss {cwire*cscale}
.ends des_dff_port

* two-input NAND, the series NMOS at twice the fins
.subckt des_nand2 a b y vdd vss fins=1
Npa y a vdd vdd pmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Npb y b vdd vdd pmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Nnb y b n vss nmos_lvt l=20n nfin={2*fins} asej={((2*fins)/2+(2*fins)/(2*ceil((2*fins)/16)))*1.46e-15} adej={max((2*fins)/2,1)*1.46e-15} psej={((2*fins)/2+(2*fins)/(2*ceil((2*fins)/16)))*1.08e-07} pdej={max((2*fins)/2,1)*1.08e-07}
Nna n a vss vss nmos_lvt l=20n nfin={2*fins} asej={((2*fins)/2+(2*fins)/(2*ceil((2*fins)/16)))*1.46e-15} adej={max((2*fins)/2,1)*1.46e-15} psej={((2*fins)/2+(2*fins)/(2*ceil((2*fins)/16)))*1.08e-07} pdej={max((2*fins)/2,1)*1.08e-07}

Cw_n n vss {cwire*cscale}
.ends des_nand2

* flop with a load enable: takes d on the rising edge of c while en is high, and keeps q otherwise
.subckt des_dff_load d en enb c cb q vdd vss
Xload d dm en enb vdd vss des_tgate
Xkeep q dm enb en vdd vss des_tgate
Xff dm c cb q vdd vss des_dff

Cw_dm dm vss {cwire*cscale}
.ends des_dff_load

.subckt des_1to4 d e ck q3 q2 q1 q0 r3 r2 r1 r0 ck2g lead vdd vss

* lead is static: vdd on the 0-degree half, whose divider drives ck2g, and 0 on the 180-degree half.
Xleadb lead leadb vdd vss des_inv

* shift clock
* Every register of the half runs on cks, which rises seven inverters after the falling edge of ck, while
* the slicer's output latch holds its decision. The last two stages drive nineteen flops and a latch.
Xckx ck ckx vdd vss des_inv fins=4
Xckd ckx ckd vdd vss des_inv fins=2
Xcks1 ckd cks1 vdd vss des_inv fins=2
Xcks2 cks1 cks2 vdd vss des_inv fins=2
Xcks3 cks2 cks3 vdd vss des_inv fins=4
Xcks4 cks3 cks4 vdd vss des_inv fins=12
Xcks cks4 cks vdd vss des_inv fins=8

* d shift register, newest bit in qs0
* 2-fin outputs, because each drives the next flop and a hold register's mux, and with the wire loads
* doubled at ss a 1-fin output took 100 ps to rise.
Xqs0 d cks cks4 qs0 vdd vss des_dff_port
Xqs1 qs0 cks cks4 qs1 vdd vss des_dff_port
Xqs2 qs1 cks cks4 qs2 vdd vss des_dff_port
Xqs3 qs2 cks cks4 qs3 vdd vss des_dff_port

* e shift register, newest bit in rs0
Xrs0 e cks cks4 rs0 vdd vss des_dff_port
Xrs1 rs0 cks cks4 rs1 vdd vss des_dff_port
Xrs2 rs1 cks cks4 rs2 vdd vss des_dff_port
Xrs3 rs2 cks cks4 rs3 vdd vss des_dff_port

* divide by four on the shift clock
* Two flops in a twisted ring have four states and every one lies on the cycle, so the divider starts by
* itself. dv2 takes ph, which is dv1 on the leading half, so ph and dv2 are the divider's last two values.
* dv1 and dv2 have 2-fin outputs, because with the wire loads doubled at ss a 1-fin output took 150 ps to
* rise through dvb, ph and the enable's NOR, and dv2 missed it.
Xdv1 dv2b cks cks4 dv1 vdd vss des_dff_port
Xdv2 ph cks cks4 dv2 vdd vss des_dff_port
Xdv2b dv2 dv2b vdd vss des_inv

* ck2g sampled on the trailing half
* The latch closes on the falling edge of cks, which is the leading half's shift edge, so it takes ck2g
* a whole cycle after ck2g changed and half a cycle before its own loads. It has 2-fin devices and
* drives one inverter alone, so it settles before it closes on a late ck2g (86 ps after the shift edge
* at ss with the wire loads doubled).
Xsample ck2g sample_x sample_b cks cks4 vdd vss des_latch fins=2
Xsampleb sample_b sample vdd vss des_inv fins=2

* phase select, dv1 on the leading half and the sampled ck2g on the trailing half
* Two fins a gate, because ph drives the enable's NOR and dv2, and on the trailing half it has half a
* cycle from the sampled ck2g to the enable flops.
Xsel1 dv1 ph lead leadb vdd vss des_tgate fins=2
Xsel2 sample ph leadb lead vdd vss des_tgate fins=2

* load enable
* ph and dv2 are both 1 in one cycle of four on both halves, because ck2g is two cycles high and two
* low. That state is taken through two flops, so the decode has a whole cycle after a flop and the
* hold registers' enable settles a flop delay after its edge. The leading half then loads on the edge
* at which dv1 rises, and the trailing half half a cycle later, each with the four bits that its
* slicer decided after the other's, so both nibbles hold the same four bit times. ck2g falls two
* cycles after that, in the middle of both nibbles.
Xennand ph dv2 ennextb vdd vss des_nand2 fins=2
Xen0 ennextb cks cks4 en0b vdd vss des_dff
Xen0i en0b en0 vdd vss des_inv
* en and enb come from flops of their own, so they switch together. From one flop's two nodes they
* both sat near mid-rail for 40 ps at ss with the wire loads doubled, and the muxes shorted the shift
* register to the hold register.
Xen en0 cks cks4 en vdd vss des_dff_port
Xenb en0b cks cks4 enb vdd vss des_dff_port

* q hold register
Xqh0 qs0 en enb cks cks4 qh0 vdd vss des_dff_load
Xqh1 qs1 en enb cks cks4 qh1 vdd vss des_dff_load
Xqh2 qs2 en enb cks cks4 qh2 vdd vss des_dff_load
Xqh3 qs3 en enb cks cks4 qh3 vdd vss des_dff_load

* r hold register
Xrh0 rs0 en enb cks cks4 rh0 vdd vss des_dff_load
Xrh1 rs1 en enb cks cks4 rh1 vdd vss des_dff_load
Xrh2 rs2 en enb cks cks4 rh2 vdd vss des_dff_load
Xrh3 rs3 en enb cks cks4 rh3 vdd vss des_dff_load

* ck2g driver, enabled on the leading half
* Twelve fins a device, because the trailing half samples ck2g within a cycle of the shift edge, and at
* ss with the wire loads doubled six fins put ck2g 86 ps after it.
Xdvb dv1 dv1b vdd vss des_inv fins=4
Nptri1 tri_p leadb vdd vdd pmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nptri2 ck2g dv1b tri_p vdd pmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nntri2 ck2g dv1b tri_n vss nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nntri1 tri_n lead vss vss nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}

* output register on the falling edge of ck2g, oldest bit to port 0
Xc2b ck2g c2b vdd vss des_inv fins=3
Xc2d c2b c2d vdd vss des_inv fins=3
Xqo0 qh3 c2b c2d q0 vdd vss des_dff_port
Xqo1 qh2 c2b c2d q1 vdd vss des_dff_port
Xqo2 qh1 c2b c2d q2 vdd vss des_dff_port
Xqo3 qh0 c2b c2d q3 vdd vss des_dff_port
Xro0 rh3 c2b c2d r0 vdd vss des_dff_port
Xro1 rh2 c2b c2d r1 vdd vss des_dff_port
Xro2 rh1 c2b c2d r2 vdd vss des_dff_port
Xro3 rh0 c2b c2d r3 vdd vss des_dff_port

* wire load
Cw_c2b c2b vss {cwire*cscale}
Cw_c2d c2d vss {cwire*cscale}
Cw_ck ck vss {cwire*cscale}
Cw_ck2g ck2g vss {cwire*cscale}
Cw_ckd ckd vss {cwire*cscale}
Cw_cks cks vss {cwire*cscale}
Cw_cks1 cks1 vss {cwire*cscale}
Cw_cks2 cks2 vss {cwire*cscale}
Cw_cks3 cks3 vss {cwire*cscale}
Cw_cks4 cks4 vss {cwire*cscale}
Cw_ckx ckx vss {cwire*cscale}
Cw_d d vss {cwire*cscale}
Cw_dv1 dv1 vss {cwire*cscale}
Cw_dv1b dv1b vss {cwire*cscale}
Cw_dv2 dv2 vss {cwire*cscale}
Cw_dv2b dv2b vss {cwire*cscale}
Cw_e e vss {cwire*cscale}
Cw_en en vss {cwire*cscale}
Cw_enb enb vss {cwire*cscale}
Cw_en0 en0 vss {cwire*cscale}
Cw_en0b en0b vss {cwire*cscale}
Cw_ennextb ennextb vss {cwire*cscale}
Cw_lead lead vss {cwire*cscale}
Cw_leadb leadb vss {cwire*cscale}
Cw_ph ph vss {cwire*cscale}
Cw_q0 q0 vss {cwire*cscale}
Cw_q1 q1 vss {cwire*cscale}
Cw_q2 q2 vss {cwire*cscale}
Cw_q3 q3 vss {cwire*cscale}
Cw_qh0 qh0 vss {cwire*cscale}
Cw_qh1 qh1 vss {cwire*cscale}
Cw_qh2 qh2 vss {cwire*cscale}
Cw_qh3 qh3 vss {cwire*cscale}
Cw_qs0 qs0 vss {cwire*cscale}
Cw_qs1 qs1 vss {cwire*cscale}
Cw_qs2 qs2 vss {cwire*cscale}
Cw_qs3 qs3 vss {cwire*cscale}
Cw_r0 r0 vss {cwire*cscale}
Cw_r1 r1 vss {cwire*cscale}
Cw_r2 r2 vss {cwire*cscale}
Cw_r3 r3 vss {cwire*cscale}
Cw_rh0 rh0 vss {cwire*cscale}
Cw_rh1 rh1 vss {cwire*cscale}
Cw_rh2 rh2 vss {cwire*cscale}
Cw_rh3 rh3 vss {cwire*cscale}
Cw_rs0 rs0 vss {cwire*cscale}
Cw_rs1 rs1 vss {cwire*cscale}
Cw_rs2 rs2 vss {cwire*cscale}
Cw_rs3 rs3 vss {cwire*cscale}
Cw_sample sample vss {cwire*cscale}
Cw_sample_b sample_b vss {cwire*cscale}
Cw_sample_x sample_x vss {cwire*cscale}
Cw_tri_n tri_n vss {cwire*cscale}
Cw_tri_p tri_p vss {cwire*cscale}
.ends des_1to4
