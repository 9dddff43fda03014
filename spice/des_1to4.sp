* des_1to4: half-rate 1:4 deserialiser with the 2 GHz divider

* inverter
.subckt des_inv i o vdd vss fins=1
Nn o i vss vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Np o i vdd vdd pmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
.ends des_inv

* transmission gate
.subckt des_tgate a b gn gp vdd vss
Nn b gn a vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Np b gp a vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
.ends des_tgate

* static latch, transparent while g is high
.subckt des_latch d x q g gb vdd vss
Xt d x g gb vdd vss des_tgate
Xi x q vdd vss des_inv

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

.subckt des_1to4 d e ck q3 q2 q1 q0 r3 r2 r1 r0 ck2g lead vdd vss

* local clocks
Xckx ck ckx vdd vss des_inv fins=4
Xckd ckx ckd vdd vss des_inv fins=4
* lead is static: vdd on the 0-degree half, whose divider drives ck2g, and 0 on the 180-degree half.
Xleadb lead leadb vdd vss des_inv
* The shift registers take each decision on the falling edge of ck, seven inverters late, from the
* slicer's held output latch. On the rising edge a small decision at ss was still on its way. With
* five inverters the registers changed only 4 ps after the trailing half's hold register loaded at ss.
Xcks1 ckd cks1 vdd vss des_inv fins=2
Xcks2 cks1 cks2 vdd vss des_inv fins=2
Xcks3 cks2 cks3 vdd vss des_inv fins=2
Xcks4 cks3 cks4 vdd vss des_inv fins=4
Xcks cks4 cks vdd vss des_inv fins=4

* d shift register, newest bit in qs0
Xqs0 d cks cks4 qs0 vdd vss des_dff
Xqs1 qs0 cks cks4 qs1 vdd vss des_dff
Xqs2 qs1 cks cks4 qs2 vdd vss des_dff
Xqs3 qs2 cks cks4 qs3 vdd vss des_dff

* e shift register, newest bit in rs0
Xrs0 e cks cks4 rs0 vdd vss des_dff
Xrs1 rs0 cks cks4 rs1 vdd vss des_dff
Xrs2 rs1 cks cks4 rs2 vdd vss des_dff
Xrs3 rs2 cks cks4 rs3 vdd vss des_dff

* divide by four
* Two flops in a twisted ring have four states and every one lies on the cycle, so the divider starts by itself.
Xdv1 dv2b ckd ckx dv1 vdd vss des_dff
Xdv2 dv1 ckd ckx dv2 vdd vss des_dff
Xdv2b dv2 dv2b vdd vss des_inv

* ck2g driver, enabled on the leading half, six fins a device for both halves' clock loads
Xdvb dv1 dv1b vdd vss des_inv fins=2
Nptri1 tri_p leadb vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nptri2 ck2g dv1b tri_p vdd pmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nntri2 ck2g dv1b tri_n vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nntri1 tri_n lead vss vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}

* ck2g retimed on the trailing half
* ck2g changes a flop and a driver delay after the leading half's rising edge, which is our falling edge,
* so the first flop samples it on our falling edge and the second brings it back to our rising edge.
Xrt1 ck2g ckx ckd rt1 vdd vss des_dff
* rt1 to rt2 is a half-cycle path, too short at ss for two flop delays, so rt2's clock
* is delayed by two more inverters.
Xckr1 ckd ckr1 vdd vss des_inv
Xckr2 ckr1 ckr2 vdd vss des_inv
* rt2 is written as its two latches because sel2 takes its slave node rt2_s.
Xrt2m rt1 rt2_m rt2_mb ckr1 ckr2 vdd vss des_latch
Xrt2s rt2_mb rt2_s rt2 ckr2 ckr1 vdd vss des_latch

* load clock select
* Either source is inverted, so the hold register loads about 115 ps after the rising edge of ck at ss, inside
* the shift register's stable window, and a whole cycle of ck ahead of the output register.
Xsel1 dv2b ldm lead leadb vdd vss des_tgate
Xsel2 rt2_s ldm leadb lead vdd vss des_tgate
Xldb ldm ldb vdd vss des_inv fins=2
Xld ldb ld vdd vss des_inv fins=3

* q hold register
Xqh0 qs0 ld ldb qh0 vdd vss des_dff
Xqh1 qs1 ld ldb qh1 vdd vss des_dff
Xqh2 qs2 ld ldb qh2 vdd vss des_dff
Xqh3 qs3 ld ldb qh3 vdd vss des_dff

* r hold register
Xrh0 rs0 ld ldb rh0 vdd vss des_dff
Xrh1 rs1 ld ldb rh1 vdd vss des_dff
Xrh2 rs2 ld ldb rh2 vdd vss des_dff
Xrh3 rs3 ld ldb rh3 vdd vss des_dff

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
Cw_ckr1 ckr1 vss {cwire*cscale}
Cw_ckr2 ckr2 vss {cwire*cscale}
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
Cw_ld ld vss {cwire*cscale}
Cw_ldb ldb vss {cwire*cscale}
Cw_ldm ldm vss {cwire*cscale}
Cw_lead lead vss {cwire*cscale}
Cw_leadb leadb vss {cwire*cscale}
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
Cw_rt1 rt1 vss {cwire*cscale}
Cw_rt2 rt2 vss {cwire*cscale}
Cw_rt2_m rt2_m vss {cwire*cscale}
Cw_rt2_mb rt2_mb vss {cwire*cscale}
Cw_rt2_s rt2_s vss {cwire*cscale}
Cw_tri_n tri_n vss {cwire*cscale}
Cw_tri_p tri_p vss {cwire*cscale}
.ends des_1to4
