* wdac stand-in: wp-wn proportional to the signed code, 0.2 V at full scale
.subckt wdac s b4 b3 b2 b1 b0 wp wn vdd vss
Bw w vss v=(v(s)>v(vdd)/2?1:-1)*0.2*((v(b4)>v(vdd)/2)*16+(v(b3)>v(vdd)/2)*8+(v(b2)>v(vdd)/2)*4+(v(b1)>v(vdd)/2)*2+(v(b0)>v(vdd)/2))/31
Bp wp vss v=0.35+v(w)/2
Bn wn vss v=0.35-v(w)/2
.ends wdac
