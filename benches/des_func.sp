* deserialiser function: both halves at 8 GHz against known patterns
* Written by generators/des_func.py, so edit that and run it again.

* supplies, the deserialisers on their own for power
Vclk vclk 0 {vdd}
Vdes vdes 0 {vdd}
Vdrv vdrv 0 {vdd}
Vsl vsl 0 {vdd}
Vlow low 0 0

* 8 GHz source, 0.3 Vpp a side behind 50 ohm
Vsp srcp 0 PULSE({vdd/2-0.15} {vdd/2+0.15} 0 15p 15p 47.5p 125p)
Vsn srcn 0 PULSE({vdd/2+0.15} {vdd/2-0.15} 0 15p 15p 47.5p 125p)
Rsp srcp ckp 50
Rsn srcn ckn 50

Xclk ckp ckn ck0 ck180 vclk 0 clk_rx
* Start the phases at the rails, away from the receiver's metastable operating point.
.ic v(xclk.bp)=0 v(xclk.bn)={vdd} v(xclk.cp)={vdd} v(xclk.cn)=0 v(ck0)=0 v(ck180)={vdd}

* clock loads, two slicers a phase
Vcm cm 0 {vdd-0.15}
Vip vip 0 {vdd-0.13}
Vin vin 0 {vdd-0.17}
Rinp vip sip 1k
Rinn vin sin 1k
Xsl0a sip sin cm cm ck0 so0a sp0a low low low low low low low vsl 0 slicer
Xsl0b sip sin cm cm ck0 so0b sp0b low low low low low low low vsl 0 slicer
Xsl1a sip sin cm cm ck180 so1a sp1a low low low low low low low vsl 0 slicer
Xsl1b sip sin cm cm ck180 so1b sp1b low low low low low low low vsl 0 slicer

* slicer outputs, each a PWL through a CMOS inverter
* Bit k leaves 80 ps after the k-th clock crossing of its half, which is 30 to 55 ps after ck0 or ck180 over corners.
Vda sda 0 PWL(0.0p {1*vdd} 455.0p {1*vdd} 470.0p {0*vdd} 580.0p {0*vdd} 595.0p {1*vdd} 830.0p {1*vdd} 845.0p {0*vdd} 955.0p {0*vdd} 970.0p {1*vdd} 1205.0p {1*vdd} 1220.0p {0*vdd} 1455.0p {0*vdd} 1470.0p {1*vdd} 1580.0p {1*vdd} 1595.0p {0*vdd} 1830.0p {0*vdd} 1845.0p {1*vdd} 1955.0p {1*vdd} 1970.0p {0*vdd} 2080.0p {0*vdd} 2095.0p {1*vdd} 2205.0p {1*vdd} 2220.0p {0*vdd} 2455.0p {0*vdd} 2470.0p {1*vdd} 2580.0p {1*vdd} 2595.0p {0*vdd} 3080.0p {0*vdd} 3095.0p {1*vdd} 3205.0p {1*vdd} 3220.0p {0*vdd} 3455.0p {0*vdd} 3470.0p {1*vdd} 3830.0p {1*vdd} 3845.0p {0*vdd} 4080.0p {0*vdd} 4095.0p {1*vdd} 4205.0p {1*vdd} 4220.0p {0*vdd} 4330.0p {0*vdd} 4345.0p {1*vdd} 4580.0p {1*vdd} 4595.0p {0*vdd} 4705.0p {0*vdd} 4720.0p {1*vdd} 4830.0p {1*vdd} 4845.0p {0*vdd} 5205.0p {0*vdd} 5220.0p {1*vdd} 5330.0p {1*vdd} 5345.0p {0*vdd})
Nnda da sda 0 0 nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Npda da sda vdrv vdrv pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Cda da 0 1f
Vdb sdb 0 PWL(0.0p {1*vdd} 892.5p {1*vdd} 907.5p {0*vdd} 1017.5p {0*vdd} 1032.5p {1*vdd} 1642.5p {1*vdd} 1657.5p {0*vdd} 1892.5p {0*vdd} 1907.5p {1*vdd} 2392.5p {1*vdd} 2407.5p {0*vdd} 2517.5p {0*vdd} 2532.5p {1*vdd} 2642.5p {1*vdd} 2657.5p {0*vdd} 2767.5p {0*vdd} 2782.5p {1*vdd} 3142.5p {1*vdd} 3157.5p {0*vdd} 3642.5p {0*vdd} 3657.5p {1*vdd} 3892.5p {1*vdd} 3907.5p {0*vdd} 4017.5p {0*vdd} 4032.5p {1*vdd} 4392.5p {1*vdd} 4407.5p {0*vdd} 4517.5p {0*vdd} 4532.5p {1*vdd} 4642.5p {1*vdd} 4657.5p {0*vdd} 4892.5p {0*vdd} 4907.5p {1*vdd} 5142.5p {1*vdd} 5157.5p {0*vdd} 5517.5p {0*vdd} 5532.5p {1*vdd})
Nndb db sdb 0 0 nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Npdb db sdb vdrv vdrv pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Cdb db 0 1f
Vea sea 0 PWL(0.0p {0*vdd} 455.0p {0*vdd} 470.0p {1*vdd} 580.0p {1*vdd} 595.0p {0*vdd} 1205.0p {0*vdd} 1220.0p {1*vdd} 1455.0p {1*vdd} 1470.0p {0*vdd} 1955.0p {0*vdd} 1970.0p {1*vdd} 2080.0p {1*vdd} 2095.0p {0*vdd} 2205.0p {0*vdd} 2220.0p {1*vdd} 2330.0p {1*vdd} 2345.0p {0*vdd} 2705.0p {0*vdd} 2720.0p {1*vdd} 3205.0p {1*vdd} 3220.0p {0*vdd} 3455.0p {0*vdd} 3470.0p {1*vdd} 3580.0p {1*vdd} 3595.0p {0*vdd} 3955.0p {0*vdd} 3970.0p {1*vdd} 4080.0p {1*vdd} 4095.0p {0*vdd} 4205.0p {0*vdd} 4220.0p {1*vdd} 4455.0p {1*vdd} 4470.0p {0*vdd} 4705.0p {0*vdd} 4720.0p {1*vdd} 5080.0p {1*vdd} 5095.0p {0*vdd} 5205.0p {0*vdd} 5220.0p {1*vdd} 5330.0p {1*vdd} 5345.0p {0*vdd} 5455.0p {0*vdd} 5470.0p {1*vdd})
Nnea ea sea 0 0 nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Npea ea sea vdrv vdrv pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Cea ea 0 1f
Veb seb 0 PWL(0.0p {1*vdd} 392.5p {1*vdd} 407.5p {0*vdd} 642.5p {0*vdd} 657.5p {1*vdd} 767.5p {1*vdd} 782.5p {0*vdd} 1017.5p {0*vdd} 1032.5p {1*vdd} 1142.5p {1*vdd} 1157.5p {0*vdd} 1267.5p {0*vdd} 1282.5p {1*vdd} 1392.5p {1*vdd} 1407.5p {0*vdd} 1642.5p {0*vdd} 1657.5p {1*vdd} 1767.5p {1*vdd} 1782.5p {0*vdd} 2267.5p {0*vdd} 2282.5p {1*vdd} 2392.5p {1*vdd} 2407.5p {0*vdd} 2642.5p {0*vdd} 2657.5p {1*vdd} 3017.5p {1*vdd} 3032.5p {0*vdd} 3267.5p {0*vdd} 3282.5p {1*vdd} 3392.5p {1*vdd} 3407.5p {0*vdd} 3517.5p {0*vdd} 3532.5p {1*vdd} 3767.5p {1*vdd} 3782.5p {0*vdd} 3892.5p {0*vdd} 3907.5p {1*vdd} 4017.5p {1*vdd} 4032.5p {0*vdd} 4392.5p {0*vdd} 4407.5p {1*vdd} 4517.5p {1*vdd} 4532.5p {0*vdd} 4892.5p {0*vdd} 4907.5p {1*vdd} 5142.5p {1*vdd} 5157.5p {0*vdd} 5392.5p {0*vdd} 5407.5p {1*vdd})
Nneb eb seb 0 0 nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Npeb eb seb vdrv vdrv pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*1.08e-7} pdej={2*1.08e-7}
Ceb eb 0 1f

Xdes0 da ea ck0 qa3 qa2 qa1 qa0 ra3 ra2 ra1 ra0 ck2g vdes vdes 0 des_1to4
Xdes1 db eb ck180 qb3 qb2 qb1 qb0 rb3 rb2 rb1 rb0 ck2g low vdes 0 des_1to4

* logic inputs
Cqa0 qa0 0 1f
Cqa1 qa1 0 1f
Cqa2 qa2 0 1f
Cqa3 qa3 0 1f
Cqb0 qb0 0 1f
Cqb1 qb1 0 1f
Cqb2 qb2 0 1f
Cqb3 qb3 0 1f
Cra0 ra0 0 1f
Cra1 ra1 0 1f
Cra2 ra2 0 1f
Cra3 ra3 0 1f
Crb0 rb0 0 1f
Crb1 rb1 0 1f
Crb2 rb2 0 1f
Crb3 rb3 0 1f
Cck2g ck2g 0 2f

.control
tran 1p 4.80n
let half = mean(v(vdes))/2
meas tran ides avg i(vdes) from=2n to=4n

* sent bits, one vector a stream
compose tx_da values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1
compose tx_db values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0
compose tx_ea values 1 1 1 0 1 1 1 1 1 0 0 1 1 1 1 0 1 0 1 1 1 0 0 0 0 1 1 0 1 1 1 0 1 0 0 1 1 0 0 0 1 0 1 0
compose tx_eb values 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0

* nibbles at ck2g rising edges after 1.5 ns
let rx_da = vector(24)*0
let rx_db = vector(24)*0
let rx_ea = vector(24)*0
let rx_eb = vector(24)*0
let misplaced = 0
let tlast = 1.5e-9 - 500e-12
let nedge = 0
while nedge lt 6
  let edge = nedge + 1
  meas tran tedge when v(ck2g)=$&half rise=$&edge td=1.5n
  let misplaced = misplaced + (nedge gt 0)*(abs(tedge - tlast - 500e-12) gt 50e-12)
  let tlast = tedge
  meas tran bit find v(qa0) at=$&tedge
  let rx_da[4*nedge+0] = bit gt half
  meas tran bit find v(qa1) at=$&tedge
  let rx_da[4*nedge+1] = bit gt half
  meas tran bit find v(qa2) at=$&tedge
  let rx_da[4*nedge+2] = bit gt half
  meas tran bit find v(qa3) at=$&tedge
  let rx_da[4*nedge+3] = bit gt half
  meas tran bit find v(qb0) at=$&tedge
  let rx_db[4*nedge+0] = bit gt half
  meas tran bit find v(qb1) at=$&tedge
  let rx_db[4*nedge+1] = bit gt half
  meas tran bit find v(qb2) at=$&tedge
  let rx_db[4*nedge+2] = bit gt half
  meas tran bit find v(qb3) at=$&tedge
  let rx_db[4*nedge+3] = bit gt half
  meas tran bit find v(ra0) at=$&tedge
  let rx_ea[4*nedge+0] = bit gt half
  meas tran bit find v(ra1) at=$&tedge
  let rx_ea[4*nedge+1] = bit gt half
  meas tran bit find v(ra2) at=$&tedge
  let rx_ea[4*nedge+2] = bit gt half
  meas tran bit find v(ra3) at=$&tedge
  let rx_ea[4*nedge+3] = bit gt half
  meas tran bit find v(rb0) at=$&tedge
  let rx_eb[4*nedge+0] = bit gt half
  meas tran bit find v(rb1) at=$&tedge
  let rx_eb[4*nedge+1] = bit gt half
  meas tran bit find v(rb2) at=$&tedge
  let rx_eb[4*nedge+2] = bit gt half
  meas tran bit find v(rb3) at=$&tedge
  let rx_eb[4*nedge+3] = bit gt half
  let nedge = nedge + 1
end

* errors at the one latency that fits, the same for every stream
let nbits = 4*nedge
let best = 1e9
let bestlag = -1
let lag = 0
while lag lt 44
  let errors = 0
  let compared = 0
  let j = 0
  while j lt nbits
    let k = j + lag
    if k lt 44 and k ge 0
      let errors = errors + abs(rx_da[j] - tx_da[k]) + abs(rx_db[j] - tx_db[k]) + abs(rx_ea[j] - tx_ea[k]) + abs(rx_eb[j] - tx_eb[k])
      let compared = compared + 4
    end
    let j = j + 1
  end
  if compared eq 4*nbits and errors lt best
    let best = errors
    let bestlag = lag
    let bestcompared = compared
  end
  let lag = lag + 1
end
let des_errors = best + 1000*misplaced
let des_bits = bestcompared
let des_first_bit = bestlag
let des_power_uw = -1e6*ides*2*half
print des_errors des_bits des_first_bit des_power_uw
.endc
.end
