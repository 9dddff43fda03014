* summer: common mode, full-scale swing, gain and pole of five taps into the load

* Some corners miss the operating point without a shunt, 1 Tohm on every node.
.option rshunt=1e12
.options klu

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref {20u/rscale}
Xbias iref nb_dly nb_tap nb_clk pb_sum vdd 0 bias
.nodeset v(iref)=0.33 v(nb_dly)=0.33 v(nb_tap)=0.33 v(nb_clk)=0.33 v(pb_sum)=0.38

* code levels, weights at positive full scale (s high), summer trim at zero
Vone one 0 {vdd}
Rone one hi 100
Vsign sign 0 {vdd}
Rsign sign sgn 100
Rzero lo 0 100
Xload sump sumn pb_sum lo lo lo lo lo lo lo vdd 0 ffe_load

* four slicers as the load, clock held high because their inputs load the summer more while
* they evaluate than in reset
Vck ck 0 {vdd}
Vtsign tsign 0 {vdd}
Xthr lo lo lo lo lo lo lo thp thn vdd 0 thr_dac
Xs0 sump sumn thp thn ck s0p s0n tsign lo lo lo lo lo lo lo vdd 0 slicer
Xs1 sump sumn thp thn ck s1p s1n tsign lo lo lo lo lo lo lo vdd 0 slicer
Xs2 sump sumn thp thn ck s2p s2n tsign lo lo lo lo lo lo lo vdd 0 slicer
Xs3 sump sumn thp thn ck s3p s3n tsign lo lo lo lo lo lo lo vdd 0 slicer

* transmitter behind 50 ohm a side and the board's coupling, pad capacitance
* Window 1.5 to 2.5 ns steps the pads by +-200 mV.
Vtxp txp 0 dc 0 ac 0 PWL(0 0 1.5n 0 1.52n 0.2 2n 0.2 2.02n -0.2 2.5n -0.2 2.52n 0)
Vtxn txn 0 dc 0 ac 0 PWL(0 0 1.5n 0 1.52n -0.2 2n -0.2 2.02n 0.2 2.5n 0.2 2.52n 0)
Rtxp txp srcp 50
Rtxn txn srcn 50
Cacp srcp padp 100n
Cacn srcn padn 100n
Cpadp padp 0 {pad_cap*cscale}
Cpadn padn 0 {pad_cap*cscale}

* termination into tap 0, and one delay stage at trim code 5 for the line's own common mode
Xterm padp padn in0p in0n vtt vdd 0 rx_term
Vtrim3 trim3 0 0
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}
Xline in0p in0n linep linen trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage
Xw0 sgn hi hi hi hi hi wp0 wn0 vdd 0 wdac
Xtap0 in0p in0n wp0 wn0 sump sumn nb_tap vdd vs0 ffe_tap tail_fins=216 pair_fins=58 quad_fins=96
Vss0 vs0 0 0

* taps 1 to 4 at the line's common mode, 50 ohm a side
* Window 0.5 to 1.5 ns steps tap 1 alone by +-50 mV differential. From 1.49 ns every tap follows in0,
* so each carries the share of the pad swing that the termination passes to the line. The follower is
* zero at the operating point, so it adds nothing to the AC runs.
Ecm cm 0 vol='(v(linep)+v(linen))/2'
Vall all 0 PWL(0 0 1.48n 0 1.49n 1)
Bfp fp cm v=v(all)*(v(in0p)-v(in0n))/2
Bfn fn cm v=-v(all)*(v(in0p)-v(in0n))/2

Vdp1 sp1 fp dc 0 ac 0.5 PWL(0 0 0.5n 0 0.52n 0.025 1n 0.025 1.02n -0.025 1.5n -0.025 1.52n 0)
Vdn1 fn sn1 dc 0 ac 0.5 PWL(0 0 0.5n 0 0.52n 0.025 1n 0.025 1.02n -0.025 1.5n -0.025 1.52n 0)
Rsp1 sp1 in1p 50
Rsn1 sn1 in1n 50
Vss1 vs1 0 0
Xw1 sgn hi hi hi hi hi wp1 wn1 vdd 0 wdac
Xtap1 in1p in1n wp1 wn1 sump sumn nb_tap vdd vs1 ffe_tap tail_fins=16 pair_fins=4 quad_fins=8

Rsp2 fp in2p 50
Rsn2 fn in2n 50
Vss2 vs2 0 0
Xw2 sgn hi hi hi hi hi wp2 wn2 vdd 0 wdac
Xtap2 in2p in2n wp2 wn2 sump sumn nb_tap vdd vs2 ffe_tap tail_fins=144 pair_fins=38 quad_fins=64

Rsp3 fp in3p 50
Rsn3 fn in3n 50
Vss3 vs3 0 0
Xw3 sgn hi hi hi hi hi wp3 wn3 vdd 0 wdac
Xtap3 in3p in3n wp3 wn3 sump sumn nb_tap vdd vs3 ffe_tap tail_fins=8 pair_fins=2 quad_fins=4

Rsp4 fp in4p 50
Rsn4 fn in4n 50
Vss4 vs4 0 0
Xw4 sgn hi hi hi hi hi wp4 wn4 vdd 0 wdac
Xtap4 in4p in4n wp4 wn4 sump sumn nb_tap vdd vs4 ffe_tap tail_fins=8 pair_fins=2 quad_fins=4

* test current into sump and out of sumn, zero except in its own AC run
Isum sumn sump dc 0 ac 0

* forced differential voltage for the large-signal sweep
* Gforce drives into sump the current that holds sump-sumn at v(vset). Its gain is zero except in
* the sweep, and Vforce reads the current.
Vset vset 0 dc 0
Edif vdm 0 sump sumn 1
Gforce sumn fx vset vdm 0
Vforce fx sump 0

.control
set noaskquit
* tail fins of tap 1, as instanced above
let cursor_tail_fins = 16
tran 2p 2.7n
let cmv = (v(sump)+v(sumn))/2
let dif = v(sump)-v(sumn)
meas tran cm0 avg cmv from=0.3n to=0.5n
meas tran d0 avg dif from=0.3n to=0.5n
meas tran dp avg dif from=0.8n to=1n
meas tran dm avg dif from=1.3n to=1.5n
meas tran dpa avg dif from=1.8n to=2n
meas tran dma avg dif from=2.3n to=2.5n
meas tran cmlo min cmv from=1.5n to=2.7n
meas tran itail avg i(Vss1) from=0.3n to=0.5n
meas tran vsup avg v(vdd) from=0.3n to=0.5n
meas tran vtail avg v(xtap1.tail) from=0.3n to=0.5n
meas tran vca avg v(xtap1.ca) from=0.3n to=0.5n
meas tran vcb avg v(xtap1.cb) from=0.3n to=0.5n
meas tran vop avg v(sump) from=0.3n to=0.5n
meas tran von avg v(sumn) from=0.3n to=0.5n
meas tran vline avg v(cm) from=0.3n to=0.5n
meas tran vterm avg v(vtt) from=0.3n to=0.5n
let swing = 1000*(dp-dm)/2
let swingall = 1000*(dpa-dma)/2
let offset = 1000*d0
let tailua = 1e6*itail
let powuw = 1e6*itail*vsup
* headroom of the conducting half at full scale, zero input
let vsource = vca
if vcb < vca
  let vsource = vcb
end
let vlow = vop
if von < vop
  let vlow = von
end
let hquad = vlow - vsource
let hpair = vsource - vtail
echo sum_cm_v = $&cm0
echo sum_swing_fs_mv = $&swing
echo sum_swing_all_mv = $&swingall
* largest swing the summer carries, 1.1 times that of every tap at full scale
let vpeak = 1.1*(dpa-dma)/2
let vsweep = 0.3
if vpeak + 0.02 > vsweep
  let vsweep = vpeak + 0.02
end
let vsweepneg = -vsweep
let vpeakneg = -vpeak
set vpk = "$&vpeak"
set vsupply = "$&vsup"
set vpkneg = "$&vpeakneg"
set vsw = "$&vsweep"
set vswneg = "$&vsweepneg"
echo sum_cm_min_v = $&cmlo
echo sum_offset_mv = $&offset
echo tap_tail_ua = $&tailua
echo tap_power_uw = $&powuw
echo head_quad_v = $&hquad
echo head_pair_v = $&hpair
echo head_tail_v = $&vtail
echo line_cm_v = $&vline
echo vtt_v = $&vterm

* tap 1 from its own input
ac dec 40 100meg 100g
let gain = mag(v(sump)-v(sumn))
let gdc = gain[0]
let gcut = gdc/sqrt(2)
meas ac fpole when gain=gcut fall=1
let polegh = fpole/1e9
* Gain grows with a tap's tail, so the product is given for a tap of 90 tail fins.
let gbw = gdc*polegh*90/cursor_tail_fins
echo tap_gain_fs = $&gdc
echo sum_pole_ghz = $&polegh
echo sum_gbw_ghz = $&gbw

* tap 0 from the pads, through the termination
alter @Vdp1[acmag] = 0
alter @Vdn1[acmag] = 0
alter @Vtxp[acmag] = 0.5
alter @Vtxn[acmag] = 0.5
alter @Vtxn[acphase] = 180
ac lin 1 100meg 100meg
let pad = mag(v(padp)-v(padn))
let termratio = mag(v(in0p)-v(in0n))/pad
let padgainfs = mag(v(sump)-v(sumn))/pad
echo term_ratio = $&termratio
echo pad_gain_fs = $&padgainfs

* capacitance a side at 1 GHz, from the summer's admittance to a differential test current
* Each side sees twice the differential admittance.
alter @Vtxp[acmag] = 0
alter @Vtxn[acmag] = 0
alter @Isum[acmag] = 1
ac lin 1 1g 1g
let yside = 2/(v(sump)-v(sumn))
let capff = 1e15*imag(yside)/(2*pi*1e9)
let rside = 1/real(yside)
echo sum_cap_ff = $&capff
echo sum_res_ohm = $&rside
alter @Isum[acmag] = 0

* the pair's share of the positive conductance a side, which reaches 1 where the summer latches
set rs = "$&rside"
op
let ccgm = @n.xload.ncca0[gm]+@n.xload.ncca1[gm]+@n.xload.ncca2[gm]+@n.xload.ncca3[gm]
if @n.xload.nccb0[gm]+@n.xload.nccb1[gm]+@n.xload.nccb2[gm]+@n.xload.nccb3[gm] > ccgm
  let ccgm = @n.xload.nccb0[gm]+@n.xload.nccb1[gm]+@n.xload.nccb2[gm]+@n.xload.nccb3[gm]
end
let ccratio = ccgm/(ccgm + 1/$rs)
echo cc_ratio = $&ccratio

* tail headroom with every weight DAC at midscale
* At code 0 both lower-pair gates sit at 0.65*vdd and share the current, so the tail is lowest there.
alter Vone dc = 0
op
let tailmid = v(vdd)
let wspread = 0
if v(xtap0.tail) < tailmid
  let tailmid = v(xtap0.tail)
end
if abs(v(wp0)-v(wn0)) > wspread
  let wspread = abs(v(wp0)-v(wn0))
end
if v(xtap1.tail) < tailmid
  let tailmid = v(xtap1.tail)
end
if abs(v(wp1)-v(wn1)) > wspread
  let wspread = abs(v(wp1)-v(wn1))
end
if v(xtap2.tail) < tailmid
  let tailmid = v(xtap2.tail)
end
if abs(v(wp2)-v(wn2)) > wspread
  let wspread = abs(v(wp2)-v(wn2))
end
if v(xtap3.tail) < tailmid
  let tailmid = v(xtap3.tail)
end
if abs(v(wp3)-v(wn3)) > wspread
  let wspread = abs(v(wp3)-v(wn3))
end
if v(xtap4.tail) < tailmid
  let tailmid = v(xtap4.tail)
end
if abs(v(wp4)-v(wn4)) > wspread
  let wspread = abs(v(wp4)-v(wn4))
end
* The figure is left out unless every DAC reached midscale, so a failed alter fails the row.
if wspread < 1e-3
  echo head_tail_mid_v = $&tailmid
else
  echo weight DACs not at midscale, wp-wn up to $&wspread V
end

* large signal, taps at weight zero and the common-mode loop closed
* The summer is held at each differential voltage in turn, and the current that holds it must rise
* all the way. The gain at the largest swing is the secant against the slope at zero.
alter @Gforce[gain] = 10
dc Vset $vswneg $vsw 0.004
let iforce = i(Vforce)
let last = length(iforce) - 1
let rise = iforce[1,last] - iforce[0,last-1]
let track = vecmax(abs(v(vdm) - v(vset)))
let mono = 0
if vecmin(rise) > 0
  if track < 1e-3
    let mono = 1
  end
end
meas dc ipos find i(Vforce) at=$vpk
meas dc ineg find i(Vforce) at=$vpkneg
meas dc ismall find i(Vforce) at=0.004
meas dc ismallneg find i(Vforce) at=-0.004
let slope = (ismall - ismallneg)/0.008
let secant = ipos/$vpk
if ineg/$vpkneg < secant
  let secant = ineg/$vpkneg
end
* A latched summer has no slope to read against, and leaves the figure out.
let drop = -1
if slope > 0
  if secant > 0
    let drop = abs(20*log10(secant/slope))
  end
end
set monohere = "$&mono"
set drophere = "$&drop"
alter @Gforce[gain] = 0

* headroom at the largest swing: the quads' drains at the low side, the bleeders' at the high side
* Both quad halves share the current at weight zero, so their sources sit higher than at full scale.
alter @Gforce[gain] = 10
alter Vset dc = $vpk
op
let vhigh = v(sump)
if v(sumn) > vhigh
  let vhigh = v(sumn)
end
let vlow = v(sump)
if v(sumn) < vlow
  let vlow = v(sumn)
end
let qsource = v(xtap0.ca)
if v(xtap0.ca) > qsource
  let qsource = v(xtap0.ca)
end
if v(xtap0.cb) > qsource
  let qsource = v(xtap0.cb)
end
if v(xtap1.ca) > qsource
  let qsource = v(xtap1.ca)
end
if v(xtap1.cb) > qsource
  let qsource = v(xtap1.cb)
end
if v(xtap2.ca) > qsource
  let qsource = v(xtap2.ca)
end
if v(xtap2.cb) > qsource
  let qsource = v(xtap2.cb)
end
if v(xtap3.ca) > qsource
  let qsource = v(xtap3.ca)
end
if v(xtap3.cb) > qsource
  let qsource = v(xtap3.cb)
end
if v(xtap4.ca) > qsource
  let qsource = v(xtap4.ca)
end
if v(xtap4.cb) > qsource
  let qsource = v(xtap4.cb)
end
let headquad = vlow - qsource
let headbleed = v(vdd) - vhigh
echo head_quad_low_v = $&headquad
echo head_bleeder_high_v = $&headbleed
alter Vset dc = 0
alter @Gforce[gain] = 0

* both ends of the temperature range
option temp=0
alter @Gforce[gain] = 10
dc Vset $vswneg $vsw 0.004
let iforce = i(Vforce)
let last = length(iforce) - 1
let rise = iforce[1,last] - iforce[0,last-1]
let track = vecmax(abs(v(vdm) - v(vset)))
let mono = 0
if vecmin(rise) > 0
  if track < 1e-3
    let mono = 1
  end
end
meas dc ipos find i(Vforce) at=$vpk
meas dc ineg find i(Vforce) at=$vpkneg
meas dc ismall find i(Vforce) at=0.004
meas dc ismallneg find i(Vforce) at=-0.004
let slope = (ismall - ismallneg)/0.008
let secant = ipos/$vpk
if ineg/$vpkneg < secant
  let secant = ineg/$vpkneg
end
let drop = -1
if slope > 0
  if secant > 0
    let drop = abs(20*log10(secant/slope))
  end
end
set monocold = "$&mono"
set dropcold = "$&drop"
alter @Gforce[gain] = 0
alter Vone dc = $vsupply
alter @Isum[acmag] = 1
ac lin 1 1g 1g
let rside = 1/real(2/(v(sump)-v(sumn)))
set rs = "$&rside"
alter @Isum[acmag] = 0
op
let ccgm = @n.xload.ncca0[gm]+@n.xload.ncca1[gm]+@n.xload.ncca2[gm]+@n.xload.ncca3[gm]
if @n.xload.nccb0[gm]+@n.xload.nccb1[gm]+@n.xload.nccb2[gm]+@n.xload.nccb3[gm] > ccgm
  let ccgm = @n.xload.nccb0[gm]+@n.xload.nccb1[gm]+@n.xload.nccb2[gm]+@n.xload.nccb3[gm]
end
let ccratio = ccgm/(ccgm + 1/$rs)
echo cc_ratio_cold = $&ccratio
* tails at midscale and lower pairs at full scale of either sign, at 0 C
let pairlow = 1
let conducting = v(xtap0.ca)
if v(xtap0.cb) < conducting
  let conducting = v(xtap0.cb)
end
if conducting - v(xtap0.tail) < pairlow
  let pairlow = conducting - v(xtap0.tail)
end
let conducting = v(xtap1.ca)
if v(xtap1.cb) < conducting
  let conducting = v(xtap1.cb)
end
if conducting - v(xtap1.tail) < pairlow
  let pairlow = conducting - v(xtap1.tail)
end
let conducting = v(xtap2.ca)
if v(xtap2.cb) < conducting
  let conducting = v(xtap2.cb)
end
if conducting - v(xtap2.tail) < pairlow
  let pairlow = conducting - v(xtap2.tail)
end
let conducting = v(xtap3.ca)
if v(xtap3.cb) < conducting
  let conducting = v(xtap3.cb)
end
if conducting - v(xtap3.tail) < pairlow
  let pairlow = conducting - v(xtap3.tail)
end
let conducting = v(xtap4.ca)
if v(xtap4.cb) < conducting
  let conducting = v(xtap4.cb)
end
if conducting - v(xtap4.tail) < pairlow
  let pairlow = conducting - v(xtap4.tail)
end
set pairpositive = "$&pairlow"
alter Vsign dc = 0
op
let pairlow = $pairpositive
let conducting = v(xtap0.ca)
if v(xtap0.cb) < conducting
  let conducting = v(xtap0.cb)
end
if conducting - v(xtap0.tail) < pairlow
  let pairlow = conducting - v(xtap0.tail)
end
let conducting = v(xtap1.ca)
if v(xtap1.cb) < conducting
  let conducting = v(xtap1.cb)
end
if conducting - v(xtap1.tail) < pairlow
  let pairlow = conducting - v(xtap1.tail)
end
let conducting = v(xtap2.ca)
if v(xtap2.cb) < conducting
  let conducting = v(xtap2.cb)
end
if conducting - v(xtap2.tail) < pairlow
  let pairlow = conducting - v(xtap2.tail)
end
let conducting = v(xtap3.ca)
if v(xtap3.cb) < conducting
  let conducting = v(xtap3.cb)
end
if conducting - v(xtap3.tail) < pairlow
  let pairlow = conducting - v(xtap3.tail)
end
let conducting = v(xtap4.ca)
if v(xtap4.cb) < conducting
  let conducting = v(xtap4.cb)
end
if conducting - v(xtap4.tail) < pairlow
  let pairlow = conducting - v(xtap4.tail)
end
alter Vsign dc = $vsupply
echo head_pair_fs_cold_v = $&pairlow
alter Vone dc = 0
op
let taillow = v(vdd)
if v(xtap0.tail) < taillow
  let taillow = v(xtap0.tail)
end
if v(xtap1.tail) < taillow
  let taillow = v(xtap1.tail)
end
if v(xtap2.tail) < taillow
  let taillow = v(xtap2.tail)
end
if v(xtap3.tail) < taillow
  let taillow = v(xtap3.tail)
end
if v(xtap4.tail) < taillow
  let taillow = v(xtap4.tail)
end
echo head_tail_mid_cold_v = $&taillow

option temp=100
alter @Gforce[gain] = 10
dc Vset $vswneg $vsw 0.004
let iforce = i(Vforce)
let last = length(iforce) - 1
let rise = iforce[1,last] - iforce[0,last-1]
let track = vecmax(abs(v(vdm) - v(vset)))
let mono = 0
if vecmin(rise) > 0
  if track < 1e-3
    let mono = 1
  end
end
meas dc ipos find i(Vforce) at=$vpk
meas dc ineg find i(Vforce) at=$vpkneg
meas dc ismall find i(Vforce) at=0.004
meas dc ismallneg find i(Vforce) at=-0.004
let slope = (ismall - ismallneg)/0.008
let secant = ipos/$vpk
if ineg/$vpkneg < secant
  let secant = ineg/$vpkneg
end
let drop = -1
if slope > 0
  if secant > 0
    let drop = abs(20*log10(secant/slope))
  end
end
set monohot = "$&mono"
set drophot = "$&drop"
alter @Gforce[gain] = 0
alter Vone dc = $vsupply
alter @Isum[acmag] = 1
ac lin 1 1g 1g
let rside = 1/real(2/(v(sump)-v(sumn)))
set rs = "$&rside"
alter @Isum[acmag] = 0
op
let ccgm = @n.xload.ncca0[gm]+@n.xload.ncca1[gm]+@n.xload.ncca2[gm]+@n.xload.ncca3[gm]
if @n.xload.nccb0[gm]+@n.xload.nccb1[gm]+@n.xload.nccb2[gm]+@n.xload.nccb3[gm] > ccgm
  let ccgm = @n.xload.nccb0[gm]+@n.xload.nccb1[gm]+@n.xload.nccb2[gm]+@n.xload.nccb3[gm]
end
let ccratio = ccgm/(ccgm + 1/$rs)
echo cc_ratio_hot = $&ccratio
* tails at midscale and lower pairs at full scale of either sign, at 100 C
let pairlow = 1
let conducting = v(xtap0.ca)
if v(xtap0.cb) < conducting
  let conducting = v(xtap0.cb)
end
if conducting - v(xtap0.tail) < pairlow
  let pairlow = conducting - v(xtap0.tail)
end
let conducting = v(xtap1.ca)
if v(xtap1.cb) < conducting
  let conducting = v(xtap1.cb)
end
if conducting - v(xtap1.tail) < pairlow
  let pairlow = conducting - v(xtap1.tail)
end
let conducting = v(xtap2.ca)
if v(xtap2.cb) < conducting
  let conducting = v(xtap2.cb)
end
if conducting - v(xtap2.tail) < pairlow
  let pairlow = conducting - v(xtap2.tail)
end
let conducting = v(xtap3.ca)
if v(xtap3.cb) < conducting
  let conducting = v(xtap3.cb)
end
if conducting - v(xtap3.tail) < pairlow
  let pairlow = conducting - v(xtap3.tail)
end
let conducting = v(xtap4.ca)
if v(xtap4.cb) < conducting
  let conducting = v(xtap4.cb)
end
if conducting - v(xtap4.tail) < pairlow
  let pairlow = conducting - v(xtap4.tail)
end
set pairpositive = "$&pairlow"
alter Vsign dc = 0
op
let pairlow = $pairpositive
let conducting = v(xtap0.ca)
if v(xtap0.cb) < conducting
  let conducting = v(xtap0.cb)
end
if conducting - v(xtap0.tail) < pairlow
  let pairlow = conducting - v(xtap0.tail)
end
let conducting = v(xtap1.ca)
if v(xtap1.cb) < conducting
  let conducting = v(xtap1.cb)
end
if conducting - v(xtap1.tail) < pairlow
  let pairlow = conducting - v(xtap1.tail)
end
let conducting = v(xtap2.ca)
if v(xtap2.cb) < conducting
  let conducting = v(xtap2.cb)
end
if conducting - v(xtap2.tail) < pairlow
  let pairlow = conducting - v(xtap2.tail)
end
let conducting = v(xtap3.ca)
if v(xtap3.cb) < conducting
  let conducting = v(xtap3.cb)
end
if conducting - v(xtap3.tail) < pairlow
  let pairlow = conducting - v(xtap3.tail)
end
let conducting = v(xtap4.ca)
if v(xtap4.cb) < conducting
  let conducting = v(xtap4.cb)
end
if conducting - v(xtap4.tail) < pairlow
  let pairlow = conducting - v(xtap4.tail)
end
alter Vsign dc = $vsupply
echo head_pair_fs_hot_v = $&pairlow
alter Vone dc = 0
op
let taillow = v(vdd)
if v(xtap0.tail) < taillow
  let taillow = v(xtap0.tail)
end
if v(xtap1.tail) < taillow
  let taillow = v(xtap1.tail)
end
if v(xtap2.tail) < taillow
  let taillow = v(xtap2.tail)
end
if v(xtap3.tail) < taillow
  let taillow = v(xtap3.tail)
end
if v(xtap4.tail) < taillow
  let taillow = v(xtap4.tail)
end
echo head_tail_mid_hot_v = $&taillow

let drop = $drophere
if $dropcold > drop
  let drop = $dropcold
end
if $drophot > drop
  let drop = $drophot
end
let mono = $monohere*$monocold*$monohot
let latched = 0
if $drophere < 0
  let latched = 1
end
if $dropcold < 0
  let latched = 1
end
if $drophot < 0
  let latched = 1
end
if latched = 0
  echo sum_gain_db_drop = $&drop
end
echo cc_sweep_monotonic = $&mono
.endc
.end
