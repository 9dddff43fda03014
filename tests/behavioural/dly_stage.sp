* dly_stage stand-in: five unity-gain first-order cells, 6.25 ps each
.subckt dly_stage inp inn outp outn trim3 trim2 trim1 trim0 nbias vdd vss
Bd1 n1 vss i=-(v(inp)-v(inn))/1k
R1 n1 vss 1k
C1 n1 vss 6.25f
Bd2 n2 vss i=-v(n1)/1k
R2 n2 vss 1k
C2 n2 vss 6.25f
Bd3 n3 vss i=-v(n2)/1k
R3 n3 vss 1k
C3 n3 vss 6.25f
Bd4 n4 vss i=-v(n3)/1k
R4 n4 vss 1k
C4 n4 vss 6.25f
Bd5 n5 vss i=-v(n4)/1k
R5 n5 vss 1k
C5 n5 vss 6.25f
Bop outp vss v=v(vdd)-0.08+v(n5)/2
Bon outn vss v=v(vdd)-0.08-v(n5)/2
.ends dly_stage
