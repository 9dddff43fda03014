"""Writes benches/des_func.sp: python3 generators/des_func.py."""
from pathlib import Path

def prbs7(n, seed=0x7f):
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7f
        out.append(b)
    return out
NB = 44
NE = 6
p = prbs7(2 * NB + 20)
streams = {"da": [p[2 * k] for k in range(NB)], "db": [p[2 * k + 1] for k in range(NB)],
           "ea": [1 - p[2 * k + 7] for k in range(NB)], "eb": [p[2 * k + 14] for k in range(NB)]}
offset = {"da": 80e-12, "ea": 80e-12, "db": 142.5e-12, "eb": 142.5e-12}
def pwl(name, bits, t0):
    # inverted, because the CMOS driver inverts again
    pts = [(0.0, 1 - bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t0 + k * 125e-12
            pts += [(t, 1 - bits[k - 1]), (t + 15e-12, 1 - bits[k])]
    body = " ".join(f"{t * 1e12:.1f}p {{{v}*vdd}}" for t, v in pts)
    return f"V{name} s{name} 0 PWL({body})"
L = ["* deserialiser function: both halves at 8 GHz against known patterns",
     "* Written by generators/des_func.py, so edit that and run it again.", ""]
L += ["* supplies, the deserialisers on their own for power", "Vclk vclk 0 {vdd}", "Vdes vdes 0 {vdd}", "Vdrv vdrv 0 {vdd}", "Vsl vsl 0 {vdd}", "Vlow low 0 0", ""]
L += ["* 8 GHz source, 0.3 Vpp a side behind 50 ohm",
      "Vsp srcp 0 PULSE({vdd/2-0.15} {vdd/2+0.15} 0 15p 15p 47.5p 125p)",
      "Vsn srcn 0 PULSE({vdd/2+0.15} {vdd/2-0.15} 0 15p 15p 47.5p 125p)",
      "Rsp srcp ckp 50", "Rsn srcn ckn 50", "",
      "Xclk ckp ckn ck0 ck180 vclk 0 clk_rx",
      "* Start the phases at the rails, away from the receiver's metastable operating point.",
      ".ic v(xclk.bp)=0 v(xclk.bn)={vdd} v(xclk.cp)={vdd} v(xclk.cn)=0 v(ck0)=0 v(ck180)={vdd}",
      "", "* clock loads, two slicers a phase",
      "Vcm cm 0 {vdd-0.15}", "Vip vip 0 {vdd-0.13}", "Vin vin 0 {vdd-0.17}", "Rinp vip sip 1k", "Rinn vin sin 1k"]
for name, phase in (("0a", "ck0"), ("0b", "ck0"), ("1a", "ck180"), ("1b", "ck180")):
    L.append(f"Xsl{name} sip sin cm cm {phase} so{name} sp{name} low low low low low low low vsl 0 slicer")
L.append("")
L.append("* slicer outputs, each a PWL through a CMOS inverter")
L.append("* Bit k leaves 80 ps after the k-th clock crossing of its half, which is 30 to 55 ps after ck0 or ck180 over corners.")
for name, bits in streams.items():
    L.append(pwl(name, bits, offset[name]))
    L.append(f"Nn{name} {name} s{name} 0 0 nmos_lvt l=20n nfin=2 asej={{2*1.46e-15}} adej={{2*1.46e-15}} psej={{2*1.08e-7}} pdej={{2*1.08e-7}}")
    L.append(f"Np{name} {name} s{name} vdrv vdrv pmos_lvt l=20n nfin=2 asej={{2*1.46e-15}} adej={{2*1.46e-15}} psej={{2*1.08e-7}} pdej={{2*1.08e-7}}")
    L.append(f"C{name} {name} 0 1f")
L.append("")
L += ["Xdes0 da ea ck0 qa3 qa2 qa1 qa0 ra3 ra2 ra1 ra0 ck2g vdes vdes 0 des_1to4",
      "Xdes1 db eb ck180 qb3 qb2 qb1 qb0 rb3 rb2 rb1 rb0 ck2g low vdes 0 des_1to4", ""]
L.append("* logic inputs")
outs = [f"{x}{h}{i}" for x in "qr" for h in "ab" for i in range(4)]
for o in outs:
    L.append(f"C{o} {o} 0 1f")
L.append("Cck2g ck2g 0 2f")
L.append("")
L.append(".control")
L.append(f"tran 1p {1.5 + 0.5 * NE + 0.3:.2f}n")
L.append("let half = mean(v(vdes))/2")
L.append("meas tran ides avg i(vdes) from=2n to=4n")
L.append("")
L.append("* sent bits, one vector a stream")
for name, bits in streams.items():
    L.append(f"compose tx_{name} values " + " ".join(map(str, bits)))
L.append("")
L.append("* nibbles at ck2g rising edges after 1.5 ns")
NE = 6
L.append(f"let rx_da = vector({4 * NE})*0")
for name in ("db", "ea", "eb"):
    L.append(f"let rx_{name} = vector({4 * NE})*0")
L.append("let misplaced = 0")
L.append("let tlast = 1.5e-9 - 500e-12")
L.append("let nedge = 0")
L.append(f"while nedge lt {NE}")
L.append("  let edge = nedge + 1")
L.append("  meas tran tedge when v(ck2g)=$&half rise=$&edge td=1.5n")
L.append("  let misplaced = misplaced + (nedge gt 0)*(abs(tedge - tlast - 500e-12) gt 50e-12)")
L.append("  let tlast = tedge")
for stream, port in (("da", "qa"), ("db", "qb"), ("ea", "ra"), ("eb", "rb")):
    for i in range(4):
        L.append(f"  meas tran bit find v({port}{i}) at=$&tedge")
        L.append(f"  let rx_{stream}[4*nedge+{i}] = bit gt half")
L.append("  let nedge = nedge + 1")
L.append("end")
L.append("")
L.append("* errors at the one latency that fits, the same for every stream")
L.append("let nbits = 4*nedge")
L.append("let best = 1e9")
L.append("let bestlag = -1")
L.append("let lag = 0")
L.append(f"while lag lt {NB}")
L.append("  let errors = 0")
L.append("  let compared = 0")
L.append("  let j = 0")
L.append("  while j lt nbits")
L.append("    let k = j + lag")
L.append(f"    if k lt {NB} and k ge 0")
L.append("      let errors = errors + abs(rx_da[j] - tx_da[k]) + abs(rx_db[j] - tx_db[k]) + abs(rx_ea[j] - tx_ea[k]) + abs(rx_eb[j] - tx_eb[k])")
L.append("      let compared = compared + 4")
L.append("    end")
L.append("    let j = j + 1")
L.append("  end")
L.append("  if compared eq 4*nbits and errors lt best")
L.append("    let best = errors")
L.append("    let bestlag = lag")
L.append("    let bestcompared = compared")
L.append("  end")
L.append("  let lag = lag + 1")
L.append("end")
L.append("let des_errors = best + 1000*misplaced")
L.append("let des_bits = bestcompared")
L.append("let des_first_bit = bestlag")
L.append("let des_power_uw = -1e6*ides*2*half")
L.append("print des_errors des_bits des_first_bit des_power_uw")
L.append(".endc")
L.append(".end")
(Path(__file__).resolve().parent.parent / "benches/des_func.sp").write_text("\n".join(L) + "\n")
