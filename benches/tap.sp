* tap: input and output capacitance of one tap against its weight sign, at every magnitude

* Every analysis here starts from scratch, and each operating point ends in gmin stepping under
* KLU from the nodesets below, so noopiter skips the Newton attempt that always fails before it.
* The delay stage is in the deck for the first operating point only (line_stage), which reads its
* output level into line_cm. Gmin steps a third of the default size (gminfactor) find the points
* that the default steps missed at one sign of code 22 with the quad fault planted.
.option rshunt=1e12 noopiter gminfactor=3
.options klu
.param line_stage=1
.param line_cm=0

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref {20u/rscale}
Xbias iref nb_dly nb_tap nb_clk pb_sum vdd 0 bias
.nodeset v(iref)=0.33 v(nb_dly)=0.33 v(nb_tap)=0.33 v(nb_clk)=0.33 v(pb_sum)=0.38 v(sump)=0.5 v(sumn)=0.5

* summer with four more taps at weight zero, slicers as 1.5 fF a side each
Vone one 0 {vdd}
Rone one hi 100
Rzero lo 0 100
Xload sump sumn pb_sum lo lo lo lo lo lo lo vdd 0 ffe_load
Cslp sump 0 {6f*cscale}
Csln sumn 0 {6f*cscale}
Iop 0 sump dc 0 ac 0
Ion 0 sumn dc 0 ac 0

* termination with floating pads and one delay stage at trim code 5, for the line's own common mode
Xterm padp padn in0p in0n vtt vdd 0 rx_term
.if (line_stage == 1)
Vtrim3 trim3 0 0
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}
Xline in0p in0n linep linen trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage
.nodeset v(xline.vctl)=0.4 v(xline.oe1p)=0.5 v(xline.oe1n)=0.5 v(xline.oe2p)=0.46 v(xline.oe2n)=0.46
.endif

* tap under test at the line's common mode, 50 ohm a side
Vcm cm 0 dc {line_cm}
Vap ap cm dc 0 ac 0
Van an cm dc 0 ac 0
Rsp1 ap rp 50
Rsn1 an rn 50

* sense sources carry the tap's own port currents
Vsip rp in1p 0
Vsin rn in1n 0
Vsop sump out1p 0
Vson sumn out1n 0

* weight code of the tap under test, set by the control block
Vs cs 0 dc 0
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
Xtap1 in1p in1n wp1 wn1 out1p out1n nb_tap vdd 0 ffe_tap tail_fins=16 pair_fins=4 quad_fins=8

* the other four taps share one wdac at weight zero, tap 0 on the termination
Xwz lo lo lo lo lo lo wpz wnz vdd 0 wdac
Xtap0 in0p in0n wpz wnz sump sumn nb_tap vdd 0 ffe_tap tail_fins=216 pair_fins=58 quad_fins=96
Rsp2 cm in2p 50
Rsn2 cm in2n 50
Xtap2 in2p in2n wpz wnz sump sumn nb_tap vdd 0 ffe_tap tail_fins=144 pair_fins=38 quad_fins=64
Rsp3 cm in3p 50
Rsn3 cm in3n 50
Xtap3 in3p in3n wpz wnz sump sumn nb_tap vdd 0 ffe_tap tail_fins=8 pair_fins=2 quad_fins=4
Rsp4 cm in4p 50
Rsn4 cm in4n 50
Xtap4 in4p in4n wpz wnz sump sumn nb_tap vdd 0 ffe_tap tail_fins=8 pair_fins=2 quad_fins=4

.control
set noaskquit
op
let supply = v(vdd)
set vsup = "$&supply"
let level = (v(linep)+v(linen))/2
echo tap_line_cm_v = $&level

* The AC points run without the stage, at its level, so that no operating point after the first
* settles the stage's loops again.
alterparam line_cm = $&level
alterparam line_stage = 0
reset
set cinworst = 0
set coutworst = 0
set valid = 0
set steps_down = 0
set weight_last = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 4 3 2 1 0
    let weight = floor($code/2^$bit) - 2*floor($code/2^($bit+1))
    let level = $vsup*weight
    alter Vb$bit dc = level
  end
  foreach sign 0 1
    let level = $vsup*$sign
    alter Vs dc = level

    * one port driven at a time, the others held by their own sources
    * Each result starts at 1e30 with the plots cleared, so a run that fails leaves a figure that the
    * count below refuses, not the last run's.
    alter @Vap[acmag] = 1
    destroy all
    let cap = 1e30
    ac lin 1 8g 8g
    let cap = imag(i(Vsip)/v(in1p))/(2*pi*8e9)
    set cinp$sign = "$&cap"
    let gain = 1e30
    let gain = real(i(Vsop)/v(in1p))
    set gainp$sign = "$&gain"
    alter @Vap[acmag] = 0
    alter @Van[acmag] = 1
    destroy all
    let cap = 1e30
    ac lin 1 8g 8g
    let cap = imag(i(Vsin)/v(in1n))/(2*pi*8e9)
    set cinn$sign = "$&cap"
    alter @Van[acmag] = 0
    alter @Iop[acmag] = 1
    destroy all
    let cap = 1e30
    ac lin 1 8g 8g
    let cap = imag(i(Vsop)/v(out1p))/(2*pi*8e9)
    set coutp$sign = "$&cap"
    alter @Iop[acmag] = 0
    alter @Ion[acmag] = 1
    destroy all
    let cap = 1e30
    ac lin 1 8g 8g
    let cap = imag(i(Vson)/v(out1n))/(2*pi*8e9)
    set coutn$sign = "$&cap"
    alter @Ion[acmag] = 0
    destroy all
  end

  * a capacitance counts when it is finite and under 1 nF, which NaN, INF and the 1e30 fail
  set found = 0
  foreach value $cinp0 $cinn0 $coutp0 $coutn0 $cinp1 $cinn1 $coutp1 $coutn1
    if abs($value) < 1e-9
      let counted = $found + 1
      set found = "$&counted"
    end
  end
  if $found = 8
    let change = 200*abs($cinp0 - $cinp1)/($cinp0 + $cinp1)
    let other = 200*abs($cinn0 - $cinn1)/($cinn0 + $cinn1)
    let change = max(change, other)
    if change > $cinworst
      set cinworst = "$&change"
    end
    let change = 200*abs($coutp0 - $coutp1)/($coutp0 + $coutp1)
    let other = 200*abs($coutn0 - $coutn1)/($coutn0 + $coutn1)
    let change = max(change, other)
    if change > $coutworst
      set coutworst = "$&change"
    end
    let counted = $valid + 1
    set valid = "$&counted"
  else
    echo code $code: $found of 8 capacitances measured
  end

  * The weight is half the change of the tap's transconductance into outp with the sign. Every
  * magnitude must give more weight than the one below it, which a swapped DAC bit breaks.
  if abs($gainp0) < 1 & abs($gainp1) < 1
    let weight = abs($gainp1 - $gainp0)/2
    if $code > 0
      if weight <= $weight_last
        let counted = $steps_down + 1
        set steps_down = "$&counted"
        echo code $code: weight not above the code below
      end
    end
    set weight_last = "$&weight"
    if $code = 31
      let siemens = 1e6*weight
      echo tap_weight_fs_us = $&siemens
    end
  else
    echo code $code: no transconductance measured
    if $found = 8
      let counted = $valid - 1
      set valid = "$&counted"
    end
  end
  if $code = 31
    let cin = 1e15*$cinp0
    let cout = 1e15*$coutp0
    echo tap_cin_fs_ff = $&cin
    echo tap_cout_fs_ff = $&cout
  end
  if $code = 0
    let cin = 1e15*$cinp0
    let cout = 1e15*$coutp0
    echo tap_cin_zero_ff = $&cin
    echo tap_cout_zero_ff = $&cout
  end
end

* The changes are printed only when every magnitude gave all eight capacitances, so a failed run
* leaves the rows without a figure.
if $valid = 32
  echo cin_change_pct = $cinworst
  echo cout_change_pct = $coutworst
  echo weight_steps_down = $steps_down
else
  echo only $valid of 32 magnitudes measured
end
.endc
.end
