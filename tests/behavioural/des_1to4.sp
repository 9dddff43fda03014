* des_1to4 stand-in: switch-and-capacitor flops, shift on the falling edge of ck, load on the falling edge of ck2g
.subckt des_1to4 d e ck q3 q2 q1 q0 r3 r2 r1 r0 ck2g lead vdd vss
Bckb ckb vss v=v(vdd)-v(ck)
* shift registers, newest in s0
Xs0 d ckb s0 vdd vss bdff
Xs1 s0 ckb s1 vdd vss bdff
Xs2 s1 ckb s2 vdd vss bdff
Xs3 s2 ckb s3 vdd vss bdff
Xe0 e ckb t0 vdd vss bdff
Xe1 t0 ckb t1 vdd vss bdff
Xe2 t1 ckb t2 vdd vss bdff
Xe3 t2 ckb t3 vdd vss bdff
* divide by four, Johnson counter on ck
Xj0 jb1 ck j0 vdd vss bdff
Xj1 j0 ck j1 vdd vss bdff
Bjb jb1 vss v=v(vdd)-v(j1)
* only the half with lead high drives ck2g, through 100 ohm; the other keeps its own divider
Bck2g ck2g vss i=v(lead)>v(vdd)/2?(v(ck2g)-v(j1))/100:0
Cck2g ck2g vss 2f
Bk2b k2b vss v=v(vdd)-v(j1)
* parallel load, q0 the oldest bit
Xq0 s3 k2b q0 vdd vss bdff
Xq1 s2 k2b q1 vdd vss bdff
Xq2 s1 k2b q2 vdd vss bdff
Xq3 s0 k2b q3 vdd vss bdff
Xr0 t3 k2b r0 vdd vss bdff
Xr1 t2 k2b r1 vdd vss bdff
Xr2 t1 k2b r2 vdd vss bdff
Xr3 t0 k2b r3 vdd vss bdff
.ends des_1to4

.subckt bdff d ck q vdd vss
Bckb ckb vss v=v(vdd)-v(ck)
Sm d m ckb vss closesw
Cm m vss 1f
Bm mb vss v=v(m)
Ss mb s ck vss closesw
Cs s vss 1f
Bq qi vss v=v(s)>v(vdd)/2?v(vdd):0
Rq qi q 1k
Cq q vss 3f
.model closesw sw vt=0.35 ron=100 roff=1e12
.ends bdff
