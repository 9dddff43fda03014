* wdac: sign and 5-bit magnitude to the tap's lower-pair drive
.subckt wdac s b4 b3 b2 b1 b0 wp wn vdd vss

* code buffers, sized so their on-resistance is a small part of the 800k legs
Ni0p bn0 b0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ni0n bn0 b0 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nj0p bb0 bn0 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nj0n bb0 bn0 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ni1p bn1 b1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ni1n bn1 b1 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nj1p bb1 bn1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nj1n bb1 bn1 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ni2p bn2 b2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ni2n bn2 b2 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nj2p bb2 bn2 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nj2n bb2 bn2 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ni3p bn3 b3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ni3n bn3 b3 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nj3p bb3 bn3 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nj3n bb3 bn3 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ni4p bn4 b4 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Ni4n bn4 b4 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nj4p bb4 bn4 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nj4n bb4 bn4 vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={4*1.08e-7} pdej={4*1.08e-7}
Nisp sn s vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nisn sn s vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Njsp sb sn vdd vdd pmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Njsn sb sn vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}

* rising ladder, 0.65*vdd at code 0 up by 0.28*vdd*m/32
Rat0 la0 vss {800k*rscale}
Ral0 la0 bb0 {800k*rscale}
Ral1 la1 bb1 {800k*rscale}
Ral2 la2 bb2 {800k*rscale}
Ral3 la3 bb3 {800k*rscale}
Ral4 la4 bb4 {800k*rscale}
Ras0 la0 la1 {400k*rscale}
Ras1 la1 la2 {400k*rscale}
Ras2 la2 la3 {400k*rscale}
Ras3 la3 la4 {400k*rscale}
Rau la4 vdd {172.3k*rscale}
Rad la4 vss {1.6meg*rscale}

* falling ladder, 0.65*vdd at code 0 down by 0.28*vdd*m/32
Rbt0 lb0 vdd {800k*rscale}
Rbl0 lb0 bn0 {800k*rscale}
Rbl1 lb1 bn1 {800k*rscale}
Rbl2 lb2 bn2 {800k*rscale}
Rbl3 lb3 bn3 {800k*rscale}
Rbl4 lb4 bn4 {800k*rscale}
Rbs0 lb0 lb1 {400k*rscale}
Rbs1 lb1 lb2 {400k*rscale}
Rbs2 lb2 lb3 {400k*rscale}
Rbs3 lb3 lb4 {400k*rscale}
Rbu lb4 vdd {302.7k*rscale}
Rbd lb4 vss {320k*rscale}

* sign crossbar, s high for a positive weight (wp above wn)
Nxan wp sb la4 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nxap wp sn la4 vdd pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nxbn wn sb lb4 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nxbp wn sn lb4 vdd pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nxcn wp sn lb4 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nxcp wp sb lb4 vdd pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nxdn wn sn la4 vss nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Nxdp wn sb la4 vdd pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}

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
Cw22 la0 vss {cwire*cscale}
Cw23 la1 vss {cwire*cscale}
Cw24 la2 vss {cwire*cscale}
Cw25 la3 vss {cwire*cscale}
Cw26 la4 vss {cwire*cscale}
Cw27 lb0 vss {cwire*cscale}
Cw28 lb1 vss {cwire*cscale}
Cw29 lb2 vss {cwire*cscale}
Cw30 lb3 vss {cwire*cscale}
Cw31 lb4 vss {cwire*cscale}
.ends wdac
