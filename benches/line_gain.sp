* line_gain: gain and 8 GHz loss of each delay stage, line compression, common mode and stage power

* Some corners miss the operating point without a shunt, 1 Tohm on every node.
.option rshunt=1e12
.options klu

* supply and bias, stage 2 on its own supply
Vdd vdd 0 {vdd}
Vdds2 vdds2 0 {vdd}
Iref vdd iref {20u/rscale}
Xbias iref nb_dly nb_tap nb_clk pb_sum vdd 0 bias
.nodeset v(iref)=0.33 v(nb_dly)=0.33 v(nb_tap)=0.33 v(nb_clk)=0.33 v(pb_sum)=0.38

* transmitter behind 50 ohm a side, board coupling, pad capacitance. The steps to -220 and +220 mV
* at the pads, 1.1 times their +-200 mV whatever the termination's spread, last 0.6 ns each, so the
* offset loops, with corners under 1 MHz, hold their state.
.param txstep = {0.11*(1+1/rscale)}
Vtxp txp 0 dc 0 ac 0.5 pwl(0 0 20p 0 40p {-txstep} 620p {-txstep} 640p {txstep} 1.22n {txstep})
Vtxn txn 0 dc 0 ac 0.5 180 pwl(0 0 20p 0 40p {txstep} 620p {txstep} 640p {-txstep} 1.22n {-txstep})
Rtxp txp srcp 50
Rtxn txn srcn 50
Cacp srcp padp 100n
Cacn srcn padn 100n
Cpadp padp 0 {pad_cap*cscale}
Cpadn padn 0 {pad_cap*cscale}

* termination and line at trim code 5
Xterm padp padn in0p in0n vtt vdd 0 rx_term
Vtrim3 trim3 0 0
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}
Xs1 in0p in0n in1p in1n trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage
Xs2 in1p in1n in2p in2n trim3 trim2 trim1 trim0 nb_dly vdds2 0 dly_stage
Xs3 in2p in2n in3p in3n trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage
Xs4 in3p in3n in4p in4n trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage
* the loops' operating point is hard to find from scratch, so start them near it
.nodeset v(xs1.vctl)=0.4 v(xs1.oe1p)=0.5 v(xs1.oe1n)=0.5 v(xs1.oe2p)=0.46 v(xs1.oe2n)=0.46
.nodeset v(xs2.vctl)=0.4 v(xs2.oe1p)=0.5 v(xs2.oe1n)=0.5 v(xs2.oe2p)=0.46 v(xs2.oe2n)=0.46
.nodeset v(xs3.vctl)=0.4 v(xs3.oe1p)=0.5 v(xs3.oe1n)=0.5 v(xs3.oe2p)=0.46 v(xs3.oe2n)=0.46
.nodeset v(xs4.vctl)=0.4 v(xs4.oe1p)=0.5 v(xs4.oe1n)=0.5 v(xs4.oe2p)=0.46 v(xs4.oe2n)=0.46

* taps at weight zero into a resistive stand-in for the summer
Vweight wmid 0 {0.65*vdd}
Rweight wmid wz 1k
Rsump vdd sump 200
Rsumn vdd sumn 200
Xtap0 in0p in0n wz wz sump sumn nb_tap vdd 0 ffe_tap tail_fins=216 pair_fins=58 quad_fins=96
Xtap1 in1p in1n wz wz sump sumn nb_tap vdd 0 ffe_tap tail_fins=16 pair_fins=4 quad_fins=8
Xtd1 in1p in1n 0 tap_dummy dummy_fins=62
Xtap2 in2p in2n wz wz sump sumn nb_tap vdd 0 ffe_tap tail_fins=144 pair_fins=38 quad_fins=64
Xtap3 in3p in3n wz wz sump sumn nb_tap vdd 0 ffe_tap tail_fins=8 pair_fins=2 quad_fins=4
Xtd3 in3p in3n 0 tap_dummy dummy_fins=67
Xtap4 in4p in4n wz wz sump sumn nb_tap vdd 0 ffe_tap tail_fins=8 pair_fins=2 quad_fins=4
Xtd4 in4p in4n 0 tap_dummy dummy_fins=67

.control
op
let line_cm = v(in2p)
let termination = v(vtt)
let power = -i(vdds2) * v(vdds2) * 1e3
echo line_cm_v = $&line_cm
echo vtt_v = $&termination
echo stage_power_mw = $&power

* gains at 100 MHz, far above the offset loops' corners and far below the cells' poles
ac dec 20 1e7 1e10
let d0 = v(in0p) - v(in0n)
let d1 = v(in1p) - v(in1n)
let d2 = v(in2p) - v(in2n)
let d3 = v(in3p) - v(in3n)
let d4 = v(in4p) - v(in4n)
let pad = v(padp) - v(padn)
let a1 = abs(d1 / d0)
let a2 = abs(d2 / d1)
let a3 = abs(d3 / d2)
let a4 = abs(d4 / d3)
let a0 = abs(d0 / pad)
let aline = abs(d4 / d0)
meas ac m1lo find a1 at=1e8
meas ac m2lo find a2 at=1e8
meas ac m3lo find a3 at=1e8
meas ac m4lo find a4 at=1e8
meas ac m1hi find a1 at=8e9
meas ac m2hi find a2 at=8e9
meas ac m3hi find a3 at=8e9
meas ac m4hi find a4 at=8e9
meas ac m0lo find a0 at=1e8
meas ac mline find aline at=1e8

* worst of the four stages
let gains = vector(4)
let gains[0] = m1lo
let gains[1] = m2lo
let gains[2] = m3lo
let gains[3] = m4lo
let losses = vector(4)
let losses[0] = 20 * log10(m1lo / m1hi)
let losses[1] = 20 * log10(m2lo / m2hi)
let losses[2] = 20 * log10(m3lo / m3hi)
let losses[3] = 20 * log10(m4lo / m4hi)
let gain_low = vecmin(gains)
let gain_high = vecmax(gains)
let loss_worst = vecmax(losses)
echo stage_gain_min = $&gain_low
echo stage_gain_max = $&gain_high
echo stage_loss_8g_db_max = $&loss_worst
echo line_gain = $&mline
echo in0_over_pad = $&m0lo

* compression of the line from in0 to in4 at 1.1 times the share of the pads' swing that the
* termination passes, against the small-signal gain
tran 1p 1.22n 0 2p
let td0 = v(in0p) - v(in0n)
let td4 = v(in4p) - v(in4n)
let tpad = v(padp) - v(padn)
meas tran lowin0 avg td0 from=0.57n to=0.62n
meas tran highin0 avg td0 from=1.17n to=1.22n
meas tran lowin4 avg td4 from=0.57n to=0.62n
meas tran highin4 avg td4 from=1.17n to=1.22n
meas tran lowpad avg tpad from=0.57n to=0.62n
meas tran highpad avg tpad from=1.17n to=1.22n
let large = (highin4 - lowin4) / (highin0 - lowin0)
let compression = 20 * log10(ac1.mline / large)
let padswing = (highpad - lowpad) / 2 * 1e3
let in0swing = (highin0 - lowin0) / 2 * 1e3
echo pad_swing_mv = $&padswing
echo in0_swing_mv = $&in0swing
echo line_compression_db = $&compression
.endc
.end
