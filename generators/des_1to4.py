"""Writes spice/des_1to4.sp: python3 generators/des_1to4.py."""
from pathlib import Path

nets = set()

def dev(name, d, g, s, b, model, n):
    nets.update([d, g, s])
    return (f"{name} {d} {g} {s} {b} {model} l=20n nfin={n} "
            f"asej={{{n}*1.46e-15}} adej={{{n}*1.46e-15}} psej={{{n}*1.08e-7}} pdej={{{n}*1.08e-7}}")

def inv(name, i, o, wn, wp):
    return [dev(f"Nn{name}", o, i, "vss", "vss", "nmos_lvt", wn),
            dev(f"Np{name}", o, i, "vdd", "vdd", "pmos_lvt", wp)]

def tgate(name, a, b, gn, gp):
    return [dev(f"Nn{name}", b, gn, a, "vss", "nmos_lvt", 1),
            dev(f"Np{name}", b, gp, a, "vdd", "pmos_lvt", 1)]

def cinv(name, i, o, en, enb):
    # inverter that drives only while en is high
    return [dev(f"Np{name}a", f"{name}_p", i, "vdd", "vdd", "pmos_lvt", 1),
            dev(f"Np{name}b", o, enb, f"{name}_p", "vdd", "pmos_lvt", 1),
            dev(f"Nn{name}b", o, en, f"{name}_n", "vss", "nmos_lvt", 1),
            dev(f"Nn{name}a", f"{name}_n", i, "vss", "vss", "nmos_lvt", 1)]

def flop(name, d, c, cb, q, port=False):
    # static master-slave, captures d on the rising edge of c
    m, mb, s = f"{name}_m", f"{name}_mb", f"{name}_s"
    out = tgate(f"{name}t1", d, m, cb, c) + inv(f"{name}i1", m, mb, 1, 1) + cinv(f"{name}k1", mb, m, c, cb)
    out += tgate(f"{name}t2", mb, s, c, cb) + cinv(f"{name}k2", q if not port else f"{name}_sb", s, cb, c)
    if port:
        out += inv(f"{name}i2", s, f"{name}_sb", 1, 1) + inv(f"{name}o", s, q, 2, 2)
    else:
        out += inv(f"{name}i2", s, q, 1, 1)
    return out

L = ["* des_1to4: half-rate 1:4 deserialiser with the 2 GHz divider",
     "* Written by generators/des_1to4.py, so edit that and run it again.",
     ".subckt des_1to4 d e ck q3 q2 q1 q0 r3 r2 r1 r0 ck2g lead vdd vss", ""]
L.append("* local clocks")
L.append("* Every flop is a static master-slave with minimum fins (port buffers two), because no internal load")
L.append("* exceeds a few fF. Dynamic flops were dropped because their floating nodes stop the DC solve.")
L += inv("ckx", "ck", "ckx", 4, 4) + inv("ckd", "ckx", "ckd", 4, 4)
L.append("* lead is static: vdd on the 0-degree half, whose divider drives ck2g, and 0 on the 180-degree half.")
L += inv("leadb", "lead", "leadb", 1, 1)
L.append("* The shift registers take each decision on the falling edge of ck, seven inverters late, from the")
L.append("* slicer's held output latch. On the rising edge a small decision at ss was still on its way. With")
L.append("* five inverters the registers changed only 4 ps after the trailing half's hold register loaded at ss.")
L += inv("cks1", "ckd", "cks1", 2, 2) + inv("cks2", "cks1", "cks2", 2, 2) + inv("cks3", "cks2", "cks3", 2, 2)
L += inv("cks4", "cks3", "cks4", 4, 4) + inv("cks", "cks4", "cks", 4, 4)
L.append("")
for sig, tag in (("d", "q"), ("e", "r")):
    L.append(f"* {sig} shift register, newest bit in {tag}s0")
    prev = sig
    for k in range(4):
        L += flop(f"{tag}s{k}", prev, "cks", "cks4", f"{tag}s{k}")
        prev = f"{tag}s{k}"
    L.append("")

L.append("* divide by four")
L.append("* Two flops in a twisted ring have four states and every one lies on the cycle, so the divider starts by itself.")
L += flop("dv1", "dv2b", "ckd", "ckx", "dv1")
L += flop("dv2", "dv1", "ckd", "ckx", "dv2")
L += inv("dv2b", "dv2", "dv2b", 1, 1)
L.append("")
L.append("* ck2g driver, enabled on the leading half, six fins a device for both halves' clock loads")
L += inv("dvb", "dv1", "dv1b", 2, 2)
L += [dev("Nptri1", "tri_p", "leadb", "vdd", "vdd", "pmos_lvt", 6),
      dev("Nptri2", "ck2g", "dv1b", "tri_p", "vdd", "pmos_lvt", 6),
      dev("Nntri2", "ck2g", "dv1b", "tri_n", "vss", "nmos_lvt", 6),
      dev("Nntri1", "tri_n", "lead", "vss", "vss", "nmos_lvt", 6)]
L.append("")
L.append("* ck2g retimed on the trailing half")
L.append("* ck2g changes a flop and a driver delay after the leading half's rising edge, which is our falling edge,")
L.append("* so the first flop samples it on our falling edge and the second brings it back to our rising edge.")
L += flop("rt1", "ck2g", "ckx", "ckd", "rt1")
L.append("* rt1 to rt2 is a half-cycle path, too short at ss for two flop delays, so rt2's clock")
L.append("* is delayed by two more inverters.")
L += inv("ckr1", "ckd", "ckr1", 1, 1) + inv("ckr2", "ckr1", "ckr2", 1, 1)
L += flop("rt2", "rt1", "ckr2", "ckr1", "rt2")
L.append("")
L.append("* load clock select")
L.append("* Either source is inverted, so the hold register loads about 115 ps after the rising edge of ck at ss, inside")
L.append("* the shift register's stable window, and a whole cycle of ck ahead of the output register.")
L += tgate("sel1", "dv2b", "ldm", "lead", "leadb") + tgate("sel2", "rt2_s", "ldm", "leadb", "lead")
L += inv("ldb", "ldm", "ldb", 2, 2) + inv("ld", "ldb", "ld", 3, 3)
L.append("")
for tag in ("q", "r"):
    L.append(f"* {tag} hold register")
    for k in range(4):
        L += flop(f"{tag}h{k}", f"{tag}s{k}", "ld", "ldb", f"{tag}h{k}")
    L.append("")
L.append("* output register on the falling edge of ck2g, oldest bit to port 0")
L += inv("c2b", "ck2g", "c2b", 3, 3) + inv("c2d", "c2b", "c2d", 3, 3)
for tag in ("q", "r"):
    for k in range(4):
        L += flop(f"{tag}o{k}", f"{tag}h{3 - k}", "c2b", "c2d", f"{tag}{k}", port=True)
L.append("")
L.append("* wire load")
nets.discard("vdd"); nets.discard("vss")
for net in sorted(nets):
    L.append(f"Cw_{net} {net} vss {{cwire*cscale}}")
L.append(".ends des_1to4")
(Path(__file__).resolve().parent.parent / "spice/des_1to4.sp").write_text("\n".join(L) + "\n")
print(len(L), sum(1 for l in L if l.startswith("N")))
