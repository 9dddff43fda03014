* pufir_rx: receiver slice top level, wiring only
* The supplies come first. From an instance's 100th node on, ngspice 45 renames a node that shares
* a parameter's name (vdd) to {vdd}, which leaves it open, and the slice has 104 ports.
.subckt pufir_rx padp padn ckp ckn iref vdd vss
+ dt3 dt2 dt1 dt0
+ w0s w0b4 w0b3 w0b2 w0b1 w0b0
+ w1s w1b4 w1b3 w1b2 w1b1 w1b0
+ w2s w2b4 w2b3 w2b2 w2b1 w2b0
+ w3s w3b4 w3b3 w3b2 w3b1 w3b0
+ w4s w4b4 w4b3 w4b2 w4b1 w4b0
+ st6 st5 st4 st3 st2 st1 st0
+ ths thb5 thb4 thb3 thb2 thb1 thb0
+ sd0t7 sd0t6 sd0t5 sd0t4 sd0t3 sd0t2 sd0t1 sd0t0
+ se0t7 se0t6 se0t5 se0t4 se0t3 se0t2 se0t1 se0t0
+ sd1t7 sd1t6 sd1t5 sd1t4 sd1t3 sd1t2 sd1t1 sd1t0
+ se1t7 se1t6 se1t5 se1t4 se1t3 se1t2 se1t1 se1t0
+ q03 q02 q01 q00 r03 r02 r01 r00
+ q13 q12 q11 q10 r13 r12 r11 r10
+ ck2g

* bias
Xbias iref nb_dly nb_tap nb_clk pb_sum vdd vss bias

* termination and delay line
Xterm padp padn in0p in0n vtt vdd vss rx_term
Xd1 in0p in0n in1p in1n dt3 dt2 dt1 dt0 nb_dly vdd vss dly_stage
Xd2 in1p in1n in2p in2n dt3 dt2 dt1 dt0 nb_dly vdd vss dly_stage
Xd3 in2p in2n in3p in3n dt3 dt2 dt1 dt0 nb_dly vdd vss dly_stage
Xd4 in3p in3n in4p in4n dt3 dt2 dt1 dt0 nb_dly vdd vss dly_stage

* taps and summer
Xw0 w0s w0b4 w0b3 w0b2 w0b1 w0b0 w0p w0n vdd vss wdac
Xw1 w1s w1b4 w1b3 w1b2 w1b1 w1b0 w1p w1n vdd vss wdac
Xw2 w2s w2b4 w2b3 w2b2 w2b1 w2b0 w2p w2n vdd vss wdac
Xw3 w3s w3b4 w3b3 w3b2 w3b1 w3b0 w3p w3n vdd vss wdac
Xw4 w4s w4b4 w4b3 w4b2 w4b1 w4b0 w4p w4n vdd vss wdac
* Tails chosen by the reference eye with the sizes as variables at ss, then by training the logic on
* the model with each tap's response scaled to its tail, at the same total tail current as before
* (392 fins against 391). Taps 3 and 4 sit at the least size allowed.
Xt0 in0p in0n w0p w0n sump sumn nb_tap vdd vss ffe_tap tail_fins=216 pair_fins=58 quad_fins=96
* cursor, trained at code 21
Xt1 in1p in1n w1p w1n sump sumn nb_tap vdd vss ffe_tap tail_fins=16 pair_fins=4 quad_fins=8
* dummy gate fins beside the lighter taps, so every stage output carries tap 2's quad gate load
Xtd1 in1p in1n vss tap_dummy dummy_fins=62
Xt2 in2p in2n w2p w2n sump sumn nb_tap vdd vss ffe_tap tail_fins=144 pair_fins=38 quad_fins=64
Xt3 in3p in3n w3p w3n sump sumn nb_tap vdd vss ffe_tap tail_fins=8 pair_fins=2 quad_fins=4
Xtd3 in3p in3n vss tap_dummy dummy_fins=67
Xt4 in4p in4n w4p w4n sump sumn nb_tap vdd vss ffe_tap tail_fins=8 pair_fins=2 quad_fins=4
Xtd4 in4p in4n vss tap_dummy dummy_fins=67
Xload sump sumn pb_sum st6 st5 st4 st3 st2 st1 st0 vdd vss ffe_load

* clocks
Xclk ckp ckn ck0 ck180 vdd vss clk_rx

* slicers, data with the threshold inputs tied to a second DAC held at code 0
Xthr ths thb5 thb4 thb3 thb2 thb1 thb0 thp thn vdd vss thr_dac
Xthz vdd vss vss vss vss vss vss thz thz vdd vss thr_dac
Xsd0 sump sumn thz thz ck0 d0 d0b sd0t7 sd0t6 sd0t5 sd0t4 sd0t3 sd0t2 sd0t1 sd0t0 vdd vss slicer
Xse0 sump sumn thp thn ck0 e0 e0b se0t7 se0t6 se0t5 se0t4 se0t3 se0t2 se0t1 se0t0 vdd vss slicer
Xsd1 sump sumn thz thz ck180 d1 d1b sd1t7 sd1t6 sd1t5 sd1t4 sd1t3 sd1t2 sd1t1 sd1t0 vdd vss slicer
Xse1 sump sumn thp thn ck180 e1 e1b se1t7 se1t6 se1t5 se1t4 se1t3 se1t2 se1t1 se1t0 vdd vss slicer

* deserialisers, the 0-degree half drives ck2g and the 180-degree half retimes onto it
Xdes0 d0 e0 ck0 q03 q02 q01 q00 r03 r02 r01 r00 ck2g vdd vdd vss des_1to4
Xdes1 d1 e1 ck180 q13 q12 q11 q10 r13 r12 r11 r10 ck2g vss vdd vss des_1to4
.ends pufir_rx
