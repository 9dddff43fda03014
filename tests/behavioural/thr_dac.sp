* thr_dac stand-in: 3 mV a step referred to the summer
.subckt thr_dac s b5 b4 b3 b2 b1 b0 thp thn vdd vss
Bt t vss v=(v(s)>v(vdd)/2?1:-1)*0.003*((v(b5)>v(vdd)/2)*32+(v(b4)>v(vdd)/2)*16+(v(b3)>v(vdd)/2)*8+(v(b2)>v(vdd)/2)*4+(v(b1)>v(vdd)/2)*2+(v(b0)>v(vdd)/2))
Bp thp vss v=0.5+v(t)/2
Bn thn vss v=0.5-v(t)/2
.ends thr_dac
