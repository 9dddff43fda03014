* tap: input and output capacitance of one tap against its weight sign, at every magnitude

* every analysis here starts from scratch, and the plain Newton attempt never converges.
* Source stepping alone reaches the same point a quarter faster than gmin stepping.
.option noopiter gminsteps=0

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

* line common mode of the delay stages (vdd-0.08), 50 ohm a side
Vcm cm 0 {vdd-0.08}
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
Xtap1 in1p in1n wp1 wn1 out1p out1n nb_tap vdd 0 ffe_tap tail_fins=90 pair_fins=24 quad_fins=40

* the other four taps share one wdac at weight zero
Xwz lo lo lo lo lo lo wpz wnz vdd 0 wdac
Rsp0 cm in0p 50
Rsn0 cm in0n 50
Xtap0 in0p in0n wpz wnz sump sumn nb_tap vdd 0 ffe_tap tail_fins=117 pair_fins=31 quad_fins=52
Rsp2 cm in2p 50
Rsn2 cm in2n 50
Xtap2 in2p in2n wpz wnz sump sumn nb_tap vdd 0 ffe_tap tail_fins=90 pair_fins=24 quad_fins=40
Rsp3 cm in3p 50
Rsn3 cm in3n 50
Xtap3 in3p in3n wpz wnz sump sumn nb_tap vdd 0 ffe_tap tail_fins=54 pair_fins=14 quad_fins=24
Rsp4 cm in4p 50
Rsn4 cm in4n 50
Xtap4 in4p in4n wpz wnz sump sumn nb_tap vdd 0 ffe_tap tail_fins=40 pair_fins=11 quad_fins=18

.control
set noaskquit
op
let supply = v(vdd)
set vsup = "$&supply"
set cinworst = 0
set coutworst = 0
set valid = 0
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
    alter @Vap[acmag] = 1
    ac lin 1 8g 8g
    let cap = imag(i(Vsip)/v(in1p))/(2*pi*8e9)
    set cinp$sign = "$&cap"
    alter @Vap[acmag] = 0
    alter @Van[acmag] = 1
    ac lin 1 8g 8g
    let cap = imag(i(Vsin)/v(in1n))/(2*pi*8e9)
    set cinn$sign = "$&cap"
    alter @Van[acmag] = 0
    alter @Iop[acmag] = 1
    ac lin 1 8g 8g
    let cap = imag(i(Vsop)/v(out1p))/(2*pi*8e9)
    set coutp$sign = "$&cap"
    alter @Iop[acmag] = 0
    alter @Ion[acmag] = 1
    ac lin 1 8g 8g
    let cap = imag(i(Vson)/v(out1n))/(2*pi*8e9)
    set coutn$sign = "$&cap"
    alter @Ion[acmag] = 0
    destroy all
  end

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

* a magnitude that failed to run leaves the count short, and the worst then reads as a miss
if $valid < 32
  set cinworst = 99
  set coutworst = 99
end
echo cin_change_pct = $cinworst
echo cout_change_pct = $coutworst
.endc
.end
