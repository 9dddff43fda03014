* bias: reference mirrors for every tail and bleeder
* Device names start with N because the models load through OSDI.
* Each output is the gate of a diode at 5 uA a fin, so a consumer of the same flavour
* with nfin=k and Vds >= 0.1 V carries about k*5 uA. Junctions: 54 nm x 27 nm diffusion a fin.
.subckt bias iref nb_dly nb_tap nb_clk pb_sum vdd vss

* reference diode, 20 uA at nominal R
Nref iref iref vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}

* pmos master, 40 uA
Nm pm iref vss vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Npm pm pm vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}

* one diode a consumer, so kickback from one block stays off the others
Npdly nb_dly pm vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Ndly nb_dly nb_dly vss vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Nptap nb_tap pm vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Ntap nb_tap nb_tap vss vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Npclk nb_clk pm vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Nclk nb_clk nb_clk vss vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}

* bleeder reference
Nsum pb_sum iref vss vss nmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Npsum pb_sum pb_sum vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}

* decoupling, 100 fF a line
Cdly nb_dly vss {100f*cscale}
Ctap nb_tap vss {100f*cscale}
Cclk nb_clk vss {100f*cscale}
Csum pb_sum vdd {100f*cscale}

* wire load
Cw1 iref vss {cwire*cscale}
Cw2 pm vss {cwire*cscale}
Cw3 nb_dly vss {cwire*cscale}
Cw4 nb_tap vss {cwire*cscale}
Cw5 nb_clk vss {cwire*cscale}
Cw6 pb_sum vss {cwire*cscale}
.ends bias
