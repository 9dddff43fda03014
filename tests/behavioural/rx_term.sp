* rx_term stand-in: resistive divider to an ideal vtt
.subckt rx_term padp padn inp inn vtt vdd vss
Rp1 padp inp {37.5*rscale}
Rp2 inp vtt {12.5*rscale}
Rn1 padn inn {37.5*rscale}
Rn2 inn vtt {12.5*rscale}
Bvtt vtt vss v=v(vdd)-0.08
.ends rx_term
