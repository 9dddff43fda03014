* clk_rx stand-in: ideal comparator with a 10 ps output pole
.subckt clk_rx ckp ckn ck0 ck180 vdd vss
B0 a vss v=v(ckp)>v(ckn)?v(vdd):0
R0 a ck0 1k
C0 ck0 vss 10f
B1 b vss v=v(ckp)>v(ckn)?0:v(vdd)
R1 b ck180 1k
C1 ck180 vss 10f
* nodes that the decks hold with .ic in the transistor receiver
Rbp bp vss 1meg
Rbn bn vss 1meg
Rcp cp vss 1meg
Rcn cn vss 1meg
.ends clk_rx
