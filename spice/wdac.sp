* wdac: sign and 5-bit magnitude to the tap's lower-pair drive

* buffer pair, bn inverted and bb buffered
.subckt wdac_buffer in bn bb vdd vss fins=4
Nip bn in vdd vdd pmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Nin bn in vss vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Njp bb bn vdd vdd pmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
Njn bb bn vss vss nmos_lvt l=20n nfin={fins} asej={(fins/2+fins/(2*ceil(fins/16)))*1.46e-15} adej={max(fins/2,1)*1.46e-15} psej={(fins/2+fins/(2*ceil(fins/16)))*1.08e-07} pdej={max(fins/2,1)*1.08e-07}
.ends wdac_buffer

* R-2R ladder from base, held at its output by pullup and pulldown
.subckt wdac_ladder d0 d1 d2 d3 d4 out base vdd vss pullup=1meg pulldown=1meg
Rt l0 base {800k*rscale}
Rl0 l0 d0 {800k*rscale}
Rl1 l1 d1 {800k*rscale}
Rl2 l2 d2 {800k*rscale}
Rl3 l3 d3 {800k*rscale}
Rl4 out d4 {800k*rscale}
Rs0 l0 l1 {400k*rscale}
Rs1 l1 l2 {400k*rscale}
Rs2 l2 l3 {400k*rscale}
Rs3 l3 out {400k*rscale}
Ru out vdd {pullup*rscale}
Rd out vss {pulldown*rscale}
Cwl0 l0 vss {cwire*cscale}
Cwl1 l1 vss {cwire*cscale}
Cwl2 l2 vss {cwire*cscale}
Cwl3 l3 vss {cwire*cscale}
.ends wdac_ladder

* transmission gate
.subckt wdac_tgate a b on off vdd vss
Nn a on b vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Np a off b vdd pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
.ends wdac_tgate

.subckt wdac s b4 b3 b2 b1 b0 wp wn vdd vss

* code buffers, sized so their on-resistance is a small part of the 800k legs
Xc0 b0 bn0 bb0 vdd vss wdac_buffer fins=4
Xc1 b1 bn1 bb1 vdd vss wdac_buffer fins=4
Xc2 b2 bn2 bb2 vdd vss wdac_buffer fins=4
Xc3 b3 bn3 bb3 vdd vss wdac_buffer fins=4
Xc4 b4 bn4 bb4 vdd vss wdac_buffer fins=4
Xcs s sn sb vdd vss wdac_buffer fins=1

* rising ladder, 0.65*vdd at code 0 up by 0.28*vdd*m/32
Xla bb0 bb1 bb2 bb3 bb4 rise vss vdd vss wdac_ladder pullup=172.3k pulldown=1.6meg

* falling ladder, 0.65*vdd at code 0 down by 0.28*vdd*m/32
Xlb bn0 bn1 bn2 bn3 bn4 fall vdd vdd vss wdac_ladder pullup=302.7k pulldown=320k

* sign crossbar, s high for a positive weight (wp above wn)
Xxa wp rise sb sn vdd vss wdac_tgate
Xxb wn fall sb sn vdd vss wdac_tgate
Xxc wp fall sn sb vdd vss wdac_tgate
Xxd wn rise sn sb vdd vss wdac_tgate

* hold the lower-pair gates against the tail's kickback
Chp wp vss {5f*cscale}
Chn wn vss {5f*cscale}

* wire load
Cw1 s vss {cwire*cscale}
Cw2 b4 vss {cwire*cscale}
Cw3 b3 vss {cwire*cscale}
Cw4 b2 vss {cwire*cscale}
Cw5 b1 vss {cwire*cscale}
Cw6 b0 vss {cwire*cscale}
Cw7 wp vss {cwire*cscale}
Cw8 wn vss {cwire*cscale}
Cw9 vdd vss {cwire*cscale}
Cw10 sn vss {cwire*cscale}
Cw11 sb vss {cwire*cscale}
Cw12 bn0 vss {cwire*cscale}
Cw13 bn1 vss {cwire*cscale}
Cw14 bn2 vss {cwire*cscale}
Cw15 bn3 vss {cwire*cscale}
Cw16 bn4 vss {cwire*cscale}
Cw17 bb0 vss {cwire*cscale}
Cw18 bb1 vss {cwire*cscale}
Cw19 bb2 vss {cwire*cscale}
Cw20 bb3 vss {cwire*cscale}
Cw21 bb4 vss {cwire*cscale}
Cw22 rise vss {cwire*cscale}
Cw23 fall vss {cwire*cscale}
.ends wdac
