* clk_rx: self-biased clock receiver and buffers
.subckt clk_rx ckp ckn ck0 ck180 vdd vss

* input coupling
Ccp ckp inp {40f*cscale}
Ccn ckn inn {40f*cscale}

* receiver, biased at its own trip point
* Feedback and coupling set a 0.2 ns time constant, so the bias settles within 1 ns of start.
* Four fins a side keep the standing current near 20 uA a chain at tt.
Nnrxp ap inp vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Nprxp ap inp vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Rfp ap inp {10k*rscale}
Nnrxn an inn vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Nprxn an inn vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Rfn an inn {10k*rscale}

* gain stage, equal fins for a trip point near vdd/2
Nngp bp ap vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Npgp bp ap vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Nngn bn an vss vss nmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Npgn bn an vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}

* cross-coupled pair, half the gain stage's fins
* The two chains pull each other's edges together, so the rise and fall delays average and the duty cycle holds.
* The DC solution has both chains at mid-rail, where a deck with the deserialisers does not converge.
* Decks start bp and cp at 0 and vdd and bn and cn at the opposite rails with .ic.
Nnxbp bn bp vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Npxbp bn bp vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nnxbn bp bn vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Npxbn bp bn vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}

* predriver, fan-out of three into the drivers
Nnpp cp bp vss vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nppp cp bp vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nnpn cn bn vss vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nppn cn bn vdd vdd pmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nnxcp cn cp vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Npxcp cn cp vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nnxcn cp cn vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Npxcn cp cn vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}

* drivers, two slicers and one deserialiser a phase (about 15 fF)
Nndp ck0 cp vss vss nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Npdp ck0 cp vdd vdd pmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Nndn ck180 cn vss vss nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
Npdn ck180 cn vdd vdd pmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}

* wire load
Cwckp ckp vss {cwire*cscale}
Cwckn ckn vss {cwire*cscale}
Cwinp inp vss {cwire*cscale}
Cwinn inn vss {cwire*cscale}
Cwap ap vss {cwire*cscale}
Cwan an vss {cwire*cscale}
Cwbp bp vss {cwire*cscale}
Cwbn bn vss {cwire*cscale}
Cwcp cp vss {cwire*cscale}
Cwcn cn vss {cwire*cscale}
Cwck0 ck0 vss {cwire*cscale}
Cwck180 ck180 vss {cwire*cscale}
.ends clk_rx
