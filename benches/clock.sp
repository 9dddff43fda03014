* clock receiver: delay, duty cycle and skew at 8 GHz

* The default solver finds no operating point at ff with the slicers' 8-bit trims, and KLU does.
.options klu
* The transient's first point failed at ff without 1 Gohm on every node, a nanosiemens that moves
* no figure here.
.option rshunt=1e9

* supplies, the receiver on its own for power
Vclk vclk 0 {vdd}
Vdes vdes 0 {vdd}
Vlow low 0 0

* 8 GHz source, 0.3 Vpp a side behind 50 ohm
Vsp srcp 0 PULSE({vdd/2-0.15} {vdd/2+0.15} 0 15p 15p 47.5p 125p)
Vsn srcn 0 PULSE({vdd/2+0.15} {vdd/2-0.15} 0 15p 15p 47.5p 125p)
Rsp srcp ckp 50
Rsn srcn ckn 50

Xdut ckp ckn ck0 ck180 vclk 0 clk_rx

* The receiver's operating point has both phases at mid-rail, where the solver fails with the
* deserialisers attached, so we start the phases at the rails.
.ic v(xdut.bp)=0 v(xdut.bn)={vdd} v(xdut.cp)={vdd} v(xdut.cn)=0 v(ck0)=0 v(ck180)={vdd}

* loads a phase: two slicers and one deserialiser
Vip vip 0 {vdd-0.13}
Vin vin 0 {vdd-0.17}
Rinp vip sip 1k
Rinn vin sin 1k
Xthz vdes low low low low low low thz thz vdes 0 thr_dac
Xsl0a sip sin thz thz ck0 o0a p0a low low low low low low low low vdes 0 slicer
Xsl0b sip sin thz thz ck0 o0b p0b low low low low low low low low vdes 0 slicer
Xsl1a sip sin thz thz ck180 o1a p1a low low low low low low low low vdes 0 slicer
Xsl1b sip sin thz thz ck180 o1b p1b low low low low low low low low vdes 0 slicer
* The slicers' output latches start held, because without them the operating point fails at tt.
.ic v(o0a)=0 v(p0a)={vdd} v(o0b)=0 v(p0b)={vdd} v(o1a)=0 v(p1a)={vdd} v(o1b)=0 v(p1b)={vdd}
Xdes0 low low ck0 q3 q2 q1 q0 r3 r2 r1 r0 ck2g vdes vdes 0 des_1to4
Xdes1 low low ck180 p3 p2 p1 p0 s3 s2 s1 s0 ck2g low vdes 0 des_1to4
Cq0 q0 0 1f
Cq1 q1 0 1f
Cq2 q2 0 1f
Cq3 q3 0 1f
Cck2g ck2g 0 1f

.control
* 2.5 ps holds t_ck and skew within 0.2 ps of 2 ps, duty within 0.05 points and power within 1 %, at every corner
tran 1p 1.6n 0 2.5p
let vin = v(ckp) - v(ckn)
let half = mean(v(vclk))/2
meas tran tin when vin=0 rise=1 td=1.2n
meas tran rise0 when v(ck0)=$&half rise=1 td=1.2n
meas tran rise1 when v(ck0)=$&half rise=2 td=1.2n
meas tran fall0 when v(ck0)=$&half fall=1 td=$&rise0
meas tran fallb when v(ck180)=$&half fall=1 td=$&tin
meas tran riseb when v(ck180)=$&half rise=1 td=$&fallb
meas tran iclk avg i(vclk) from=1.2n to=1.575n
let t_ck_ps = (rise0 - tin)*1e12
let duty_pct = 100*(fall0 - rise0)/(rise1 - rise0)
let skew_rise = abs(rise0 - fallb)
let skew_fall = abs(fall0 - riseb)
let skew_ps = 1e12*(skew_rise + skew_fall + abs(skew_rise - skew_fall))/2
let power_uw = -1e6*iclk*2*half
print t_ck_ps duty_pct skew_ps power_uw
.endc
.end
