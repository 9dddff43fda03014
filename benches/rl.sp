* rl: differential return loss at the receiver pads, slice behind them

* Some corners miss the operating point without a shunt, 1 Tohm on every node.
.option rshunt=1e12
.options klu

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref {20u/rscale}
Xbias iref nb_dly nb_tap nb_clk pb_sum vdd 0 bias
.nodeset v(iref)=0.33 v(nb_dly)=0.33 v(nb_tap)=0.33 v(nb_clk)=0.33 v(pb_sum)=0.38

* 100 ohm differential port, AC coupled as on the board
Vportp portp 0 dc 0 ac 0.5
Vportn portn 0 dc 0 ac 0.5 180
Rportp portp srcp 50
Rportn portn srcn 50
Cacp srcp padp 100n
Cacn srcn padn 100n

* pad capacitance at the receiver
Cpadp padp 0 {pad_cap*cscale}
Cpadn padn 0 {pad_cap*cscale}

* termination (sensed), line at trim code 5 and a tap on every line node
Vsensep padp slicep 0
Vsensen padn slicen 0
Xterm slicep slicen in0p in0n vtt vdd 0 rx_term
Vtrim3 trim3 0 0
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 0
Vtrim0 trim0 0 {vdd}
Xs1 in0p in0n in1p in1n trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage
Xs2 in1p in1n in2p in2n trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage
Xs3 in2p in2n in3p in3n trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage
Xs4 in3p in3n in4p in4n trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage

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
ac dec 40 1e7 8e9

* impedance seen by the port, less its own 100 ohm
let vdiff = v(padp) - v(padn)
let zdiff = vdiff / (1 - vdiff) * 100
let gamma = (zdiff - 100) / (zdiff + 100)
let loss = -db(gamma)
meas ac return_loss_db min loss from=1e7 to=8e9

* capacitance a side behind the pad at 1 GHz
let cside = imag(i(vsensep) / v(padp)) / (2 * pi * real(frequency))
meas ac cside_at_1g find cside at=1e9
let cin = cside_at_1g * 1e15
echo slice_cin_ff = $&cin
.endc
.end
