* deserialiser function: both halves at 8 GHz behind slicers deciding on 2 mV
* Written by generators/des_func.py, so edit that and run it again.

* The default solver fails every operating-point method at ff, and KLU finds the point.
.options klu
* The transient's first point failed at ff without 1 Gohm on every node, a nanosiemens that moves
* no figure here.
.option rshunt=1e9

* supplies, the deserialisers on their own for power
Vclk vclk 0 {vdd}
Vdes vdes 0 {vdd}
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

* summer stand-in, one input pair a slicer, +-1 mV a side behind 1 k
Vsdap sdap 0 PWL(0.0p {0.53-0.001} 360.0p {0.53-0.001} 375.0p {0.53+0.001} 485.0p {0.53+0.001} 500.0p {0.53-0.001} 735.0p {0.53-0.001} 750.0p {0.53+0.001} 860.0p {0.53+0.001} 875.0p {0.53-0.001} 1110.0p {0.53-0.001} 1125.0p {0.53+0.001} 1360.0p {0.53+0.001} 1375.0p {0.53-0.001} 1485.0p {0.53-0.001} 1500.0p {0.53+0.001} 1735.0p {0.53+0.001} 1750.0p {0.53-0.001} 1860.0p {0.53-0.001} 1875.0p {0.53+0.001} 1985.0p {0.53+0.001} 2000.0p {0.53-0.001} 2110.0p {0.53-0.001} 2125.0p {0.53+0.001} 2360.0p {0.53+0.001} 2375.0p {0.53-0.001} 2485.0p {0.53-0.001} 2500.0p {0.53+0.001} 2985.0p {0.53+0.001} 3000.0p {0.53-0.001} 3110.0p {0.53-0.001} 3125.0p {0.53+0.001} 3360.0p {0.53+0.001} 3375.0p {0.53-0.001} 3735.0p {0.53-0.001} 3750.0p {0.53+0.001} 3985.0p {0.53+0.001} 4000.0p {0.53-0.001} 4110.0p {0.53-0.001} 4125.0p {0.53+0.001} 4235.0p {0.53+0.001} 4250.0p {0.53-0.001} 4485.0p {0.53-0.001} 4500.0p {0.53+0.001} 4610.0p {0.53+0.001} 4625.0p {0.53-0.001} 4735.0p {0.53-0.001} 4750.0p {0.53+0.001})
Vsdan sdan 0 PWL(0.0p {0.53+0.001} 360.0p {0.53+0.001} 375.0p {0.53-0.001} 485.0p {0.53-0.001} 500.0p {0.53+0.001} 735.0p {0.53+0.001} 750.0p {0.53-0.001} 860.0p {0.53-0.001} 875.0p {0.53+0.001} 1110.0p {0.53+0.001} 1125.0p {0.53-0.001} 1360.0p {0.53-0.001} 1375.0p {0.53+0.001} 1485.0p {0.53+0.001} 1500.0p {0.53-0.001} 1735.0p {0.53-0.001} 1750.0p {0.53+0.001} 1860.0p {0.53+0.001} 1875.0p {0.53-0.001} 1985.0p {0.53-0.001} 2000.0p {0.53+0.001} 2110.0p {0.53+0.001} 2125.0p {0.53-0.001} 2360.0p {0.53-0.001} 2375.0p {0.53+0.001} 2485.0p {0.53+0.001} 2500.0p {0.53-0.001} 2985.0p {0.53-0.001} 3000.0p {0.53+0.001} 3110.0p {0.53+0.001} 3125.0p {0.53-0.001} 3360.0p {0.53-0.001} 3375.0p {0.53+0.001} 3735.0p {0.53+0.001} 3750.0p {0.53-0.001} 3985.0p {0.53-0.001} 4000.0p {0.53+0.001} 4110.0p {0.53+0.001} 4125.0p {0.53-0.001} 4235.0p {0.53-0.001} 4250.0p {0.53+0.001} 4485.0p {0.53+0.001} 4500.0p {0.53-0.001} 4610.0p {0.53-0.001} 4625.0p {0.53+0.001} 4735.0p {0.53+0.001} 4750.0p {0.53-0.001})
Rdap sdap idap {1k*rscale}
Rdan sdan idan {1k*rscale}
Vsdbp sdbp 0 PWL(0.0p {0.53-0.001} 797.5p {0.53-0.001} 812.5p {0.53+0.001} 922.5p {0.53+0.001} 937.5p {0.53-0.001} 1547.5p {0.53-0.001} 1562.5p {0.53+0.001} 1797.5p {0.53+0.001} 1812.5p {0.53-0.001} 2297.5p {0.53-0.001} 2312.5p {0.53+0.001} 2422.5p {0.53+0.001} 2437.5p {0.53-0.001} 2547.5p {0.53-0.001} 2562.5p {0.53+0.001} 2672.5p {0.53+0.001} 2687.5p {0.53-0.001} 3047.5p {0.53-0.001} 3062.5p {0.53+0.001} 3547.5p {0.53+0.001} 3562.5p {0.53-0.001} 3797.5p {0.53-0.001} 3812.5p {0.53+0.001} 3922.5p {0.53+0.001} 3937.5p {0.53-0.001} 4297.5p {0.53-0.001} 4312.5p {0.53+0.001} 4422.5p {0.53+0.001} 4437.5p {0.53-0.001} 4547.5p {0.53-0.001} 4562.5p {0.53+0.001} 4797.5p {0.53+0.001} 4812.5p {0.53-0.001})
Vsdbn sdbn 0 PWL(0.0p {0.53+0.001} 797.5p {0.53+0.001} 812.5p {0.53-0.001} 922.5p {0.53-0.001} 937.5p {0.53+0.001} 1547.5p {0.53+0.001} 1562.5p {0.53-0.001} 1797.5p {0.53-0.001} 1812.5p {0.53+0.001} 2297.5p {0.53+0.001} 2312.5p {0.53-0.001} 2422.5p {0.53-0.001} 2437.5p {0.53+0.001} 2547.5p {0.53+0.001} 2562.5p {0.53-0.001} 2672.5p {0.53-0.001} 2687.5p {0.53+0.001} 3047.5p {0.53+0.001} 3062.5p {0.53-0.001} 3547.5p {0.53-0.001} 3562.5p {0.53+0.001} 3797.5p {0.53+0.001} 3812.5p {0.53-0.001} 3922.5p {0.53-0.001} 3937.5p {0.53+0.001} 4297.5p {0.53+0.001} 4312.5p {0.53-0.001} 4422.5p {0.53-0.001} 4437.5p {0.53+0.001} 4547.5p {0.53+0.001} 4562.5p {0.53-0.001} 4797.5p {0.53-0.001} 4812.5p {0.53+0.001})
Rdbp sdbp idbp {1k*rscale}
Rdbn sdbn idbn {1k*rscale}
Vseap seap 0 PWL(0.0p {0.53+0.001} 360.0p {0.53+0.001} 375.0p {0.53-0.001} 485.0p {0.53-0.001} 500.0p {0.53+0.001} 1110.0p {0.53+0.001} 1125.0p {0.53-0.001} 1360.0p {0.53-0.001} 1375.0p {0.53+0.001} 1860.0p {0.53+0.001} 1875.0p {0.53-0.001} 1985.0p {0.53-0.001} 2000.0p {0.53+0.001} 2110.0p {0.53+0.001} 2125.0p {0.53-0.001} 2235.0p {0.53-0.001} 2250.0p {0.53+0.001} 2610.0p {0.53+0.001} 2625.0p {0.53-0.001} 3110.0p {0.53-0.001} 3125.0p {0.53+0.001} 3360.0p {0.53+0.001} 3375.0p {0.53-0.001} 3485.0p {0.53-0.001} 3500.0p {0.53+0.001} 3860.0p {0.53+0.001} 3875.0p {0.53-0.001} 3985.0p {0.53-0.001} 4000.0p {0.53+0.001} 4110.0p {0.53+0.001} 4125.0p {0.53-0.001} 4360.0p {0.53-0.001} 4375.0p {0.53+0.001} 4610.0p {0.53+0.001} 4625.0p {0.53-0.001})
Vsean sean 0 PWL(0.0p {0.53-0.001} 360.0p {0.53-0.001} 375.0p {0.53+0.001} 485.0p {0.53+0.001} 500.0p {0.53-0.001} 1110.0p {0.53-0.001} 1125.0p {0.53+0.001} 1360.0p {0.53+0.001} 1375.0p {0.53-0.001} 1860.0p {0.53-0.001} 1875.0p {0.53+0.001} 1985.0p {0.53+0.001} 2000.0p {0.53-0.001} 2110.0p {0.53-0.001} 2125.0p {0.53+0.001} 2235.0p {0.53+0.001} 2250.0p {0.53-0.001} 2610.0p {0.53-0.001} 2625.0p {0.53+0.001} 3110.0p {0.53+0.001} 3125.0p {0.53-0.001} 3360.0p {0.53-0.001} 3375.0p {0.53+0.001} 3485.0p {0.53+0.001} 3500.0p {0.53-0.001} 3860.0p {0.53-0.001} 3875.0p {0.53+0.001} 3985.0p {0.53+0.001} 4000.0p {0.53-0.001} 4110.0p {0.53-0.001} 4125.0p {0.53+0.001} 4360.0p {0.53+0.001} 4375.0p {0.53-0.001} 4610.0p {0.53-0.001} 4625.0p {0.53+0.001})
Reap seap ieap {1k*rscale}
Rean sean iean {1k*rscale}
Vsebp sebp 0 PWL(0.0p {0.53-0.001} 297.5p {0.53-0.001} 312.5p {0.53+0.001} 547.5p {0.53+0.001} 562.5p {0.53-0.001} 672.5p {0.53-0.001} 687.5p {0.53+0.001} 922.5p {0.53+0.001} 937.5p {0.53-0.001} 1047.5p {0.53-0.001} 1062.5p {0.53+0.001} 1172.5p {0.53+0.001} 1187.5p {0.53-0.001} 1297.5p {0.53-0.001} 1312.5p {0.53+0.001} 1547.5p {0.53+0.001} 1562.5p {0.53-0.001} 1672.5p {0.53-0.001} 1687.5p {0.53+0.001} 2172.5p {0.53+0.001} 2187.5p {0.53-0.001} 2297.5p {0.53-0.001} 2312.5p {0.53+0.001} 2547.5p {0.53+0.001} 2562.5p {0.53-0.001} 2922.5p {0.53-0.001} 2937.5p {0.53+0.001} 3172.5p {0.53+0.001} 3187.5p {0.53-0.001} 3297.5p {0.53-0.001} 3312.5p {0.53+0.001} 3422.5p {0.53+0.001} 3437.5p {0.53-0.001} 3672.5p {0.53-0.001} 3687.5p {0.53+0.001} 3797.5p {0.53+0.001} 3812.5p {0.53-0.001} 3922.5p {0.53-0.001} 3937.5p {0.53+0.001} 4297.5p {0.53+0.001} 4312.5p {0.53-0.001} 4422.5p {0.53-0.001} 4437.5p {0.53+0.001} 4797.5p {0.53+0.001} 4812.5p {0.53-0.001})
Vsebn sebn 0 PWL(0.0p {0.53+0.001} 297.5p {0.53+0.001} 312.5p {0.53-0.001} 547.5p {0.53-0.001} 562.5p {0.53+0.001} 672.5p {0.53+0.001} 687.5p {0.53-0.001} 922.5p {0.53-0.001} 937.5p {0.53+0.001} 1047.5p {0.53+0.001} 1062.5p {0.53-0.001} 1172.5p {0.53-0.001} 1187.5p {0.53+0.001} 1297.5p {0.53+0.001} 1312.5p {0.53-0.001} 1547.5p {0.53-0.001} 1562.5p {0.53+0.001} 1672.5p {0.53+0.001} 1687.5p {0.53-0.001} 2172.5p {0.53-0.001} 2187.5p {0.53+0.001} 2297.5p {0.53+0.001} 2312.5p {0.53-0.001} 2547.5p {0.53-0.001} 2562.5p {0.53+0.001} 2922.5p {0.53+0.001} 2937.5p {0.53-0.001} 3172.5p {0.53-0.001} 3187.5p {0.53+0.001} 3297.5p {0.53+0.001} 3312.5p {0.53-0.001} 3422.5p {0.53-0.001} 3437.5p {0.53+0.001} 3672.5p {0.53+0.001} 3687.5p {0.53-0.001} 3797.5p {0.53-0.001} 3812.5p {0.53+0.001} 3922.5p {0.53+0.001} 3937.5p {0.53-0.001} 4297.5p {0.53-0.001} 4312.5p {0.53+0.001} 4422.5p {0.53+0.001} 4437.5p {0.53-0.001} 4797.5p {0.53-0.001} 4812.5p {0.53+0.001})
Rebp sebp iebp {1k*rscale}
Rebn sebn iebn {1k*rscale}

* slicers, threshold from a DAC at code 0 as in the slice
Xthz vsl low low low low low low thz thz vsl 0 thr_dac
Xslda idap idan thz thz ck0 da dab low low low low low low low low vsl 0 slicer
Xsldb idbp idbn thz thz ck180 db dbb low low low low low low low low vsl 0 slicer
Xslea ieap iean thz thz ck0 ea eab low low low low low low low low vsl 0 slicer
Xsleb iebp iebn thz thz ck180 eb ebb low low low low low low low low vsl 0 slicer
* The output latches start held as well, because without them the operating point fails at tt.
.ic v(da)=0 v(dab)={vdd} v(db)=0 v(dbb)={vdd} v(ea)=0 v(eab)={vdd} v(eb)=0 v(ebb)={vdd}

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
* 3 ps holds the errors and latency of 2 ps, the nibble delays within 0.2 ps and power within 1 %, at every corner
tran 1p 4.10n 0 3p
let half = mean(v(vdes))/2
meas tran ides avg i(vdes) from=1.50n to=4.10n
wrdata des_waves.txt v(ck2g) v(qa0) v(qa1) v(qa2) v(qa3) v(qb0) v(qb1) v(qb2) v(qb3) v(ra0) v(ra1) v(ra2) v(ra3) v(rb0) v(rb1) v(rb2) v(rb3) v(da) v(db) v(ck0) v(ck180)

* sent bits, one vector a stream
compose tx_da values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1
compose tx_db values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0
compose tx_ea values 1 1 1 0 1 1 1 1 1 0 0 1 1 1 1 0 1 0 1 1 1 0 0 0 0 1 1 0 1 1 1 0 1 0 0 1 1 0 0 0
compose tx_eb values 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0

* nibbles at ck2g rising edges after 1.5 ns
let rx_da = vector(20)*0
let rx_db = vector(20)*0
let rx_ea = vector(20)*0
let rx_eb = vector(20)*0
let misplaced = 0
let tlast = 1.5e-09 - 500e-12
let nedge = 0
while nedge lt 5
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
let bestcompared = 0
let lag = 0
while lag lt 40
  let errors = 0
  let compared = 0
  let j = 0
  while j lt nbits
    let k = j + lag
    if k lt 40 and k ge 0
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
