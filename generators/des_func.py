"""Writes benches/des_func.sp: python3 generators/des_func.py."""
from pathlib import Path

UI = 125e-12
NB = 40
START = 1.5e-9
NE = 5
INPUT = 2e-3
COMMON_MODE = 0.53
TMAX = "3p"


def prbs7(n, seed=0x7f):
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7f
        out.append(b)
    return out


p = prbs7(2 * NB + 20)
streams = {"da": [p[2 * k] for k in range(NB)], "db": [p[2 * k + 1] for k in range(NB)],
           "ea": [1 - p[2 * k + 7] for k in range(NB)], "eb": [p[2 * k + 14] for k in range(NB)]}
phase = {"da": "ck0", "ea": "ck0", "db": "ck180", "eb": "ck180"}

# An input changes in the 15 ps before a source edge of its own phase, after its slicer's last decision
# and t_ck (25 to 50 ps) ahead of the next. The ck180 inputs start a cycle later, so each db bit is
# sampled after the da bit of the same index, as the halves interleave in the slice.
change = {"ck0": UI - 15e-12, "ck180": 1.5 * UI - 15e-12}


def pwl(name, bits, t0, sign):
    def level(bit):
        return f"{{{COMMON_MODE}{'+' if (bit == 1) == (sign > 0) else '-'}{INPUT / 2:g}}}"
    pts = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t0 + (k - 1) * UI
            pts += [(t, bits[k - 1]), (t + 15e-12, bits[k])]
    body = " ".join(f"{t * 1e12:.1f}p {level(bit)}" for t, bit in pts)
    return f"V{name} {name} 0 PWL({body})"


L = ["* deserialiser function: both halves at 8 GHz behind slicers deciding on 2 mV",
     "* Written by generators/des_func.py, so edit that and run it again.", ""]
L += ["* The default solver fails every operating-point method at ff, and KLU finds the point.",
      ".options klu", ""]
L += ["* supplies, the deserialisers on their own for power",
      "Vclk vclk 0 {vdd}", "Vdes vdes 0 {vdd}", "Vsl vsl 0 {vdd}", "Vlow low 0 0", ""]
L += ["* 8 GHz source, 0.3 Vpp a side behind 50 ohm",
      "Vsp srcp 0 PULSE({vdd/2-0.15} {vdd/2+0.15} 0 15p 15p 47.5p 125p)",
      "Vsn srcn 0 PULSE({vdd/2+0.15} {vdd/2-0.15} 0 15p 15p 47.5p 125p)",
      "Rsp srcp ckp 50", "Rsn srcn ckn 50", "",
      "Xclk ckp ckn ck0 ck180 vclk 0 clk_rx",
      "* Start the phases at the rails, away from the receiver's metastable operating point.",
      ".ic v(xclk.bp)=0 v(xclk.bn)={vdd} v(xclk.cp)={vdd} v(xclk.cn)=0 v(ck0)=0 v(ck180)={vdd}", ""]
L += ["* summer stand-in, one input pair a slicer, +-1 mV a side behind 1 k"]
for name, bits in streams.items():
    t0 = change[phase[name]]
    L.append(pwl(f"s{name}p", bits, t0, +1))
    L.append(pwl(f"s{name}n", bits, t0, -1))
    L.append(f"R{name}p s{name}p i{name}p {{1k*rscale}}")
    L.append(f"R{name}n s{name}n i{name}n {{1k*rscale}}")
L += ["", "* slicers, threshold from a DAC at code 0 as in the slice",
      "Xthz vsl low low low low low low thz thz vsl 0 thr_dac"]
for name in streams:
    L.append(f"Xsl{name} i{name}p i{name}n thz thz {phase[name]} {name} {name}b low low low low low low low low vsl 0 slicer")
L.append("* The output latches start held as well, because without them the operating point fails at tt.")
L.append(".ic " + " ".join(f"v({name})=0 v({name}b)={{vdd}}" for name in streams))
L.append("")
L += ["Xdes0 da ea ck0 qa3 qa2 qa1 qa0 ra3 ra2 ra1 ra0 ck2g vdes vdes 0 des_1to4",
      "Xdes1 db eb ck180 qb3 qb2 qb1 qb0 rb3 rb2 rb1 rb0 ck2g low vdes 0 des_1to4", ""]
L.append("* logic inputs")
outs = [f"{x}{h}{i}" for x in "qr" for h in "ab" for i in range(4)]
for o in outs:
    L.append(f"C{o} {o} 0 1f")
L.append("Cck2g ck2g 0 2f")
L.append("")
stop = START + 0.5e-9 * NE + 0.1e-9
L.append(".control")
L.append("* 3 ps holds the errors and latency of 2 ps, the nibble delays within 0.2 ps and power within 1 %, at every corner")
L.append(f"tran 1p {stop * 1e9:.2f}n 0 {TMAX}")
L.append("let half = mean(v(vdes))/2")
L.append(f"meas tran ides avg i(vdes) from={START * 1e9:.2f}n to={stop * 1e9:.2f}n")
L.append("wrdata des_waves.txt v(ck2g) " + " ".join(f"v({o})" for o in outs) + " v(da) v(db) v(ck0) v(ck180)")
L.append("")
L.append("* sent bits, one vector a stream")
for name, bits in streams.items():
    L.append(f"compose tx_{name} values " + " ".join(map(str, bits)))
L.append("")
L.append(f"* nibbles at ck2g rising edges after {START * 1e9:.1f} ns")
for name in streams:
    L.append(f"let rx_{name} = vector({4 * NE})*0")
L.append("let misplaced = 0")
L.append(f"let tlast = {START:g} - 500e-12")
L.append("let nedge = 0")
L.append(f"while nedge lt {NE}")
L.append("  let edge = nedge + 1")
L.append(f"  meas tran tedge when v(ck2g)=$&half rise=$&edge td={START * 1e9:.1f}n")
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
L.append("let bestcompared = 0")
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
