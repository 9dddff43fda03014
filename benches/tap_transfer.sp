* tap_transfer: large-signal transfer of one tap at three codes and two amplitudes

* Some corners miss the operating point without a shunt, 1 Tohm on every node.
.option rshunt=1e12
.options klu

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref {20u/rscale}
Xbias iref nb_dly nb_tap nb_clk pb_sum vdd 0 bias
.nodeset v(iref)=0.33 v(nb_dly)=0.33 v(nb_tap)=0.33 v(nb_clk)=0.33 v(pb_sum)=0.38

* summer with the other four taps at weight zero, slicers as 1.5 fF a side each
Vone one 0 {vdd}
Rone one hi 100
Rzero lo 0 100
Xload sump sumn pb_sum lo lo lo lo lo lo lo vdd 0 ffe_load
Cslp sump 0 {6f*cscale}
Csln sumn 0 {6f*cscale}

* termination with floating pads and one delay stage at trim code 5, for the line's own common mode
* and its ratio (a test current across the pads, AC only)
Xterm padp padn in0p in0n vtt vdd 0 rx_term
Ipad padn padp dc 0 ac 1m
Vtrim3 trim3 0 0
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}
Xline in0p in0n linep linen trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage
Ecm cm 0 vol='(v(linep)+v(linen))/2'

* tap under test around the line's common mode, 50 ohm a side
Vx vx 0 dc 0
Edp sp1 cm vx 0 0.5
Edn sn1 cm vx 0 -0.5
Rsp1 sp1 in1p 50
Rsn1 sn1 in1n 50

* weight code of the tap under test, set by the control block
Vs cs 0 dc {vdd}
Rs cs ks 100
Vb4 cb4 0 dc 0
Rb4 cb4 kb4 100
Vb3 cb3 0 dc 0
Rb3 cb3 kb3 100
Vb2 cb2 0 dc 0
Rb2 cb2 kb2 100
Vb1 cb1 0 dc 0
Rb1 cb1 kb1 100
Vb0 cb0 0 dc 0
Rb0 cb0 kb0 100
Xw1 ks kb4 kb3 kb2 kb1 kb0 wp1 wn1 vdd 0 wdac
Xtap1 in1p in1n wp1 wn1 sump sumn nb_tap vdd 0 ffe_tap tail_fins=16 pair_fins=4 quad_fins=8

Xw0 lo lo lo lo lo lo wp0 wn0 vdd 0 wdac
Xtap0 in0p in0n wp0 wn0 sump sumn nb_tap vdd 0 ffe_tap tail_fins=216 pair_fins=58 quad_fins=96
Rsp2 cm in2p 50
Rsn2 cm in2n 50
Xw2 lo lo lo lo lo lo wp2 wn2 vdd 0 wdac
Xtap2 in2p in2n wp2 wn2 sump sumn nb_tap vdd 0 ffe_tap tail_fins=144 pair_fins=38 quad_fins=64
Rsp3 cm in3p 50
Rsn3 cm in3n 50
Xw3 lo lo lo lo lo lo wp3 wn3 vdd 0 wdac
Xtap3 in3p in3n wp3 wn3 sump sumn nb_tap vdd 0 ffe_tap tail_fins=8 pair_fins=2 quad_fins=4
Rsp4 cm in4p 50
Rsn4 cm in4n 50
Xw4 lo lo lo lo lo lo wp4 wn4 vdd 0 wdac
Xtap4 in4p in4n wp4 wn4 sump sumn nb_tap vdd 0 ffe_tap tail_fins=8 pair_fins=2 quad_fins=4

.control
set noaskquit
op
let supply = v(vdd)
set vsup = "$&supply"

* the line carries the termination's ratio of the pads' +-200 mV, so the transfer is read at 1.1
* times that and at half of it
ac lin 1 1meg 1meg
let ratio = mag(v(in0p)-v(in0n))/mag(v(padp)-v(padn))
let full = 1.1*ratio*0.2
let half = full/2
let sweep = 1.2*full
let step = sweep/150
echo tr_term_ratio = $&ratio
let amplitude = full*1000
echo tr_amplitude_mv = $&amplitude
set afull = "$&full"
set ahalf = "$&half"
set asweep = "$&sweep"
set astep = "$&step"

set worst = 0
set valid = 0
foreach code 3 16 31
  foreach bit 4 3 2 1 0
    let weight = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let level = $vsup*weight
    alter Vb$bit dc = level
  end
  dc Vx -$asweep $asweep $astep
  let dif = v(sump)-v(sumn)

  * A failed meas or let keeps the value it had, so each result starts at 1e30, which the count
  * below refuses.
  let small = 1e30
  let devhalf = 1e30
  let devfull = 1e30
  let vsp = 1e30
  let vsm = 1e30
  let vhp = 1e30
  let vhm = 1e30
  let vfp = 1e30
  let vfm = 1e30
  meas dc vsp find dif at=0.001
  meas dc vsm find dif at=-0.001
  meas dc vhp find dif at=$ahalf
  meas dc vhm find dif at=-$ahalf
  meas dc vfp find dif at=$afull
  meas dc vfm find dif at=-$afull
  let small = (vsp-vsm)/0.002
  let devhalf = 20*log10((vhp-vhm)/(2*$ahalf)/small)
  let devfull = 20*log10((vfp-vfm)/(2*$afull)/small)

  * a code counts when all eight results are finite and under 1e3, which NaN, INF and the 1e30 fail
  set found = 0
  foreach value $&vsp $&vsm $&vhp $&vhm $&vfp $&vfm $&devhalf $&devfull
    if abs($value) < 1e3
      let counted = $found + 1
      set found = "$&counted"
    end
  end
  if $found = 8
    echo tr_m{$code}_gain = $&small
    echo tr_m{$code}_half_db = $&devhalf
    echo tr_m{$code}_full_db = $&devfull
    let mag = max(abs(devhalf), abs(devfull))
    if mag > $worst
      set worst = "$&mag"
    end
    let counted = $valid + 1
    set valid = "$&counted"
  else
    echo code $code: $found of 8 results measured
  end
end

* The worst is printed only when every code gave all its results, so a failed run leaves the row
* without a figure.
if $valid = 3
  echo tr_dev_worst_db = $worst
else
  echo only $valid of 3 codes measured
end
.endc
.end
