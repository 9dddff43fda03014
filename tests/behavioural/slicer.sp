* slicer stand-in: tracks while ck is low, holds and decides from the rising edge
.subckt slicer inp inn thp thn ck outp outn trm6 trm5 trm4 trm3 trm2 trm1 trm0 vdd vss
Bdiff d vss v=v(inp)-v(inn)-(v(thp)-v(thn))
Bckb ckb vss v=v(vdd)-v(ck)
Strack d hold ckb vss tracksw
Ch hold vss 2f
Bo o vss v=v(hold)>0?v(vdd):0
Ro o outp 1k
Co outp vss 10f
Bob outn vss v=v(vdd)-v(outp)
.model tracksw sw vt=0.35 ron=100 roff=1e12
.ends slicer
