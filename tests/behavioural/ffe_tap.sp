* ffe_tap stand-in: 100 uA tail split by the weight, quad transfer tanh(v / 2nUt)
.subckt ffe_tap inp inn wp wn outp outn nbias vdd vss
Bp outp vss i=50u-50u*((v(wp)-v(wn))/0.2)*tanh((v(inp)-v(inn))/0.07)
Bn outn vss i=50u+50u*((v(wp)-v(wn))/0.2)*tanh((v(inp)-v(inn))/0.07)
.ends ffe_tap
