* slicer functional bench: decision time, trim and threshold range at 8 GHz

* supplies, the slicer on its own so that its power can be read
Vdd vdd 0 {vdd}
Vds vds 0 {vdd}
Vss vss 0 0

* 8 GHz clock, a real CMOS edge from an inverter chain
Vck cks 0 PULSE(0 {vdd} 50p 15p 15p 47.5p 125p)
Rck cks ck0 200
Nc1p ck1 ck0 vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nc1n ck1 ck0 vss vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-07} pdej={1*1.08e-07}
Nc2p ck2 ck1 vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.46e-15} adej={2*1.46e-15} psej={4*1.08e-07} pdej={2*1.08e-07}
Nc2n ck2 ck1 vss vss nmos_lvt l=20n nfin=3 asej={3*1.46e-15} adej={1.5*1.46e-15} psej={3*1.08e-07} pdej={1.5*1.08e-07}
Nc3p ck3 ck2 vdd vdd pmos_lvt l=20n nfin=8 asej={8*1.46e-15} adej={4*1.46e-15} psej={8*1.08e-07} pdej={4*1.08e-07}
Nc3n ck3 ck2 vss vss nmos_lvt l=20n nfin=6 asej={6*1.46e-15} adej={3*1.46e-15} psej={6*1.08e-07} pdej={3*1.08e-07}
Nc4p ck ck3 vdd vdd pmos_lvt l=20n nfin=16 asej={16*1.46e-15} adej={8*1.46e-15} psej={16*1.08e-07} pdej={8*1.08e-07}
Nc4n ck ck3 vss vss nmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={6*1.46e-15} psej={12*1.08e-07} pdej={6*1.08e-07}
* the other slicer and the deserialiser on the same clock buffer
Cckload ck vss {6f*cscale}

* summer stand-in: common mode, an alternating pattern for the timing runs, 1 k a side
Vip ip1 0 dc 0.5
Vin in1 0 dc 0.5
Vap ip2 ip1 PULSE(-2.5m 2.5m 20p 5p 5p 120p 250p)
Van in2 in1 PULSE(2.5m -2.5m 20p 5p 5p 120p 250p)
Rip ip2 inp {1k*rscale}
Rin in2 inn {1k*rscale}

* threshold DAC
Vs s 0 0
Vb5 b5 0 0
Vb4 b4 0 0
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Xthr s b5 b4 b3 b2 b1 b0 thp thn vdd vss thr_dac

* trim code
Vt7 trm7 0 0
Vt6 trm6 0 0
Vt5 trm5 0 0
Vt4 trm4 0 0
Vt3 trm3 0 0
Vt2 trm2 0 0
Vt1 trm1 0 0
Vt0 trm0 0 0

Xs inp inn thp thn ck outp outn trm7 trm6 trm5 trm4 trm3 trm2 trm1 trm0 vds vss slicer

* deserialiser flop inputs
Nlpp lp outp vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nlpn lp outp vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nlnp ln outn vdd vdd pmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Nlnn ln outn vss vss nmos_lvt l=20n nfin=2 asej={2*1.46e-15} adej={1*1.46e-15} psej={2*1.08e-07} pdej={1*1.08e-07}
Clp outp vss {0.15f*cscale}
Cln outn vss {0.15f*cscale}

* The set-reset latch is bistable, so its operating point needs a start.
.nodeset v(outp)=0 v(outn)={vdd}

.csparam vsup={vdd}

.control
let vh = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let v90 = 0.9*vsup
compose cms values 0.45 0.62
let deadline = 50p
let t3 = 0
let t5 = 0
let t6 = 0
let t7 = 0
let t8 = 0
let tf5 = 0
let tdec = 0
let tdecstop = 0
let tstop = 0
let ck_edge = 0
let resolve = 0
let reset = 0
let power = 0
let ok = 1
let minin = 0
let lo = 0
let hi = 0
let mid = 0
let trip = vector(10)

* clock edges, from a run at zero input
alter @vap[pulse] = [ 0 0 20p 5p 5p 120p 250p ]
alter @van[pulse] = [ 0 0 20p 5p 5p 120p 250p ]
tran 1p 1.3n
meas tran ckr3 when v(ck)=$&vh rise=3
meas tran ckr5 when v(ck)=$&vh rise=5
meas tran ckr6 when v(ck)=$&vh rise=6
meas tran ckr7 when v(ck)=$&vh rise=7
meas tran ckr8 when v(ck)=$&vh rise=8
meas tran ckf5 when v(ck)=$&vh fall=5
meas tran ckf3 when v(ck)=$&vh fall=3
meas tran ckrise trig v(ck) val=$&v20 rise=5 targ v(ck) val=$&v80 rise=5
let t3 = ckr3
let t5 = ckr5
let t6 = ckr6
let t7 = ckr7
let t8 = ckr8
let tf5 = ckf5
let tdec = ckf3 + 25p
* The searches' runs stop a step past the instant they read, which a run may otherwise end just short of.
let tdecstop = tdec + 2p
let tstop = ckr8 + 10p
let ck_edge = ckrise
destroy all

* 5 mV alternating at both ends of the input common mode
let i = 0
while i < 2
  let vc = cms[i]
  alter vip dc = $&vc
  alter vin dc = $&vc
  alter @vap[pulse] = [ -2.5m 2.5m 20p 5p 5p 120p 250p ]
  alter @van[pulse] = [ 2.5m -2.5m 20p 5p 5p 120p 250p ]
  tran 1p $&tstop
  meas tran tup when v(outp)=$&vh rise=1 td=$&t5
  meas tran tdn when v(outp)=$&vh fall=1 td=$&t6
  meas tran txa when v(xs.xa)=$&v90 rise=1 td=$&tf5
  meas tran ids avg i(vds) from=$&t3 to=$&t7
  meas tran d5 find v(outp) at=$&t6
  meas tran d6 find v(outp) at=$&t7
  meas tran d7 find v(outp) at=$&t8
  let resolve = max(resolve, max(tup - t5, tdn - t6))
  let reset = max(reset, txa - tf5)
  let power = max(power, -ids*vsup)
  let good = (d5 gt vh) and (d6 lt vh) and (d7 gt vh)
  if good < 0.5
    let ok = 0
  end
  destroy all
  let i = i + 1
end

* smallest alternating input decided within the deadline, by bisection in log scale
* The bisection's lowest answer is tried first, because the slicer decides below the window at tt
* and ff, and a pass there is the answer that all nine steps would give. Each run stops just
* after its second decision is read.
let i = 0
while i < 2
  let vc = cms[i]
  alter vip dc = $&vc
  alter vin dc = $&vc
  let lo = ln(0.05m)
  let hi = ln(20m)
  let k = 0
  let bottom = lo + (hi - lo)/2^9
  let amp = exp(bottom)/2
  let namp = -amp
  alter @vap[pulse] = [ $&namp $&amp 20p 5p 5p 120p 250p ]
  alter @van[pulse] = [ $&amp $&namp 20p 5p 5p 120p 250p ]
  let tp = t5 + deadline
  let tn = t6 + deadline
  let tend = tn + 10p
  tran 1p $&tend
  meas tran dp find v(outp) at=$&tp
  meas tran dn find v(outp) at=$&tn
  let good = (dp gt vh) and (dn lt vh)
  if good > 0.5
    let hi = bottom
    let k = 9
  end
  destroy all
  while k < 9
    let mid = (lo + hi)/2
    let amp = exp(mid)/2
    let namp = -amp
    alter @vap[pulse] = [ $&namp $&amp 20p 5p 5p 120p 250p ]
    alter @van[pulse] = [ $&amp $&namp 20p 5p 5p 120p 250p ]
    let tp = t5 + deadline
    let tn = t6 + deadline
    let tend = tn + 10p
    tran 1p $&tend
    meas tran dp find v(outp) at=$&tp
    meas tran dn find v(outp) at=$&tn
    let good = (dp gt vh) and (dn lt vh)
    if good > 0.5
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let minin = max(minin, exp(hi))
  let i = i + 1
end

* trip point by bisection on the third decision of a constant input, trim codes, then threshold
* codes, at mid common mode. The first decision after the operating point sees the trim legs about
* 20 % weaker than in steady clocking, so it is not used.
* Each search after the first starts in the cell of the full search's grid (depth 3 to 6 of its
* 12 halvings) that holds an estimate from the codes before it, and so gives the full search's
* answer in fewer runs. A search that ends on its cell's edge tries the edge, and moves to the next
* cell when the trip point lies beyond it.
alter @vap[pulse] = [ 0 0 20p 5p 5p 120p 250p ]
alter @van[pulse] = [ 0 0 20p 5p 5p 120p 250p ]
compose depth values 0 6 6 3 6 5 5 0 5 6
compose tmag values 0 1 1 63 64 127 127 0 0 0
compose tsgn values 0 0 1 0 0 0 1 0 0 0
compose hmag values 0 0 0 0 0 0 0 63 63 1
compose hsgn values 0 0 0 0 0 0 0 1 0 1
let c = 0
while c < 10
  let mag = tmag[c]
  let v7 = vsup*tsgn[c]
  alter vt7 dc = $&v7
  let v6 = vsup*floor(mag/64)
  let mag = mag - 64*floor(mag/64)
  alter vt6 dc = $&v6
  let v5 = vsup*floor(mag/32)
  let mag = mag - 32*floor(mag/32)
  alter vt5 dc = $&v5
  let v4 = vsup*floor(mag/16)
  let mag = mag - 16*floor(mag/16)
  alter vt4 dc = $&v4
  let v3 = vsup*floor(mag/8)
  let mag = mag - 8*floor(mag/8)
  alter vt3 dc = $&v3
  let v2 = vsup*floor(mag/4)
  let mag = mag - 4*floor(mag/4)
  alter vt2 dc = $&v2
  let v1 = vsup*floor(mag/2)
  let mag = mag - 2*floor(mag/2)
  alter vt1 dc = $&v1
  let v0 = vsup*mag
  alter vt0 dc = $&v0
  let mag = hmag[c]
  let v6 = vsup*hsgn[c]
  alter vs dc = $&v6
  let v5 = vsup*floor(mag/32)
  let mag = mag - 32*floor(mag/32)
  alter vb5 dc = $&v5
  let v4 = vsup*floor(mag/16)
  let mag = mag - 16*floor(mag/16)
  alter vb4 dc = $&v4
  let v3 = vsup*floor(mag/8)
  let mag = mag - 8*floor(mag/8)
  alter vb3 dc = $&v3
  let v2 = vsup*floor(mag/4)
  let mag = mag - 4*floor(mag/4)
  alter vb2 dc = $&v2
  let v1 = vsup*floor(mag/2)
  let mag = mag - 2*floor(mag/2)
  alter vb1 dc = $&v1
  let v0 = vsup*mag
  alter vb0 dc = $&v0

  * estimate and starting cell
  * Code 1 starts from a 2 mV step, and code 127 from the sum of codes 63 and 64.
  let estimate = trip[0]
  if c eq 1
    let estimate = trip[0] + 2m
  end
  if c eq 2
    let estimate = 2*trip[0] - trip[1]
  end
  if c eq 3
    let estimate = trip[0] + 63*(trip[1] - trip[2])/2
  end
  if c eq 4
    let estimate = trip[3] + (trip[1] - trip[2])/2
  end
  if c eq 5
    let estimate = trip[3] + trip[4] - trip[0]
  end
  if c eq 6
    let estimate = 2*trip[0] - trip[5]
  end
  if c eq 8
    let estimate = 2*trip[0] - trip[7]
  end
  if c eq 9
    let estimate = trip[0] + (trip[7] - trip[0])/63
  end
  let cells = 2^depth[c]
  let width = 0.7/cells
  let cell = floor((estimate + 0.35)/width)
  let cell = max(0, min(cells - 1, cell))
  let lo = -0.35 + cell*width
  let hi = lo + width
  let steps = 12 - depth[c]

  * bisection, then the cell's edges where the search never left them
  let k = 0
  let rose = 0
  let fell = 0
  let busy = 1
  while busy > 0.5
    let probe = 0
    if k < steps
      let mid = (lo + hi)/2
    else
      if rose < 0.5 and lo > -0.349
        let mid = lo
        let probe = 1
      else
        if fell < 0.5 and hi < 0.349
          let mid = hi
          let probe = 2
        else
          let busy = 0
        end
      end
    end
    if busy > 0.5
      let vp = 0.53 + mid/2
      let vn = 0.53 - mid/2
      alter vip dc = $&vp
      alter vin dc = $&vn
      tran 2p $&tdecstop
      meas tran dec find v(outp) at=$&tdec
      let high = dec gt vh
      if probe eq 0
        if high > 0.5
          let hi = mid
          let fell = 1
        else
          let lo = mid
          let rose = 1
        end
        let k = k + 1
      end
      if probe eq 1
        let rose = 1
        if high > 0.5
          let hi = lo
          let lo = lo - width
          let k = 0
          let rose = 0
          let fell = 1
        end
      end
      if probe eq 2
        let fell = 1
        if high < 0.5
          let lo = hi
          let hi = hi + width
          let k = 0
          let rose = 1
          let fell = 0
        end
      end
      destroy all
    end
  end
  let trip[c] = (lo + hi)/2
  let c = c + 1
end

* figures
let resolve_ps = resolve/1p
let reset_ps = reset/1p
let power_uw = power/1u
let ck_edge_ps = ck_edge/1p
let min_input_mv = minin/1m
let trim_offset0_mv = trip[0]/1m
let trim_lsb_mv = (trip[1] - trip[2])/2m
let trim_msb_step_mv = (trip[4] - trip[3])/1m
let trim_step_mv = (trip[5] - trip[6])/254m
let trim_range_mv = min(trip[5] - trip[0], trip[0] - trip[6])/1m
let thr_full_scale_mv = min(trip[7] - trip[0], trip[0] - trip[8])/1m
let thr_step_mv = (trip[9] - trip[0])/1m
let thr_mean_step_mv = (trip[7] - trip[8])/126m
echo "resolve_ps = $&resolve_ps"
echo "reset_ps = $&reset_ps"
echo "power_uw = $&power_uw"
echo "ck_edge_ps = $&ck_edge_ps"
echo "decisions_ok = $&ok"
echo "min_input_mv = $&min_input_mv"
echo "trim_offset0_mv = $&trim_offset0_mv"
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_msb_step_mv = $&trim_msb_step_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "trim_range_mv = $&trim_range_mv"
echo "thr_full_scale_mv = $&thr_full_scale_mv"
echo "thr_step_mv = $&thr_step_mv"
echo "thr_mean_step_mv = $&thr_mean_step_mv"
.endc
.end
