"""Writes spice/thr_dac.sp: python3 generators/thr_dac.py."""
from pathlib import Path

MISMATCH = []


def dev(name, d, g, s, b, model, nfin, comment=None, mismatch=True):
    line = (f"N{name} {d} {g} {s} {b} {model} l=20n nfin={nfin} asej={{{nfin}*1.46e-15}} adej={{{nfin}*1.46e-15}} "
            f"psej={{{nfin}*1.08e-7}} pdej={{{nfin}*1.08e-7}}")
    if mismatch:
        line += f" delvtrand={{dvt_{name}}}"
        MISMATCH.append(f"dvt_{name}")
    if comment:
        line += f" $ {comment}"
    return line


def params():
    lines = []
    for start in range(0, len(MISMATCH), 8):
        lines.append("+ " + " ".join(f"{name}=0" for name in MISMATCH[start:start + 8]))
    return "\n".join(lines)


P = dict(rth=50e3, fs=0.24, cm=0.73, cdec=200e-15)

g_tot = 1 / P["rth"]
g0 = P["fs"] * g_tot / 63
g_up = P["cm"] * g_tot
g_dn = g_tot - 63 * g0 - g_up
assert g_dn > 0


def r(value):
    return f"{{{value:.4g}*rscale}}"


def inverter(name, out, inp, nfin=1):
    return [dev(f"{name}n", out, inp, "vss", "vss", "nmos_lvt", nfin),
            dev(f"{name}p", out, inp, "vdd", "vdd", "pmos_lvt", nfin)]


def tgate(name, a, b, on, off):
    return [dev(f"{name}n", a, on, b, "vss", "nmos_lvt", 2),
            dev(f"{name}p", a, off, b, "vdd", "pmos_lvt", 2)]


L = ["* thr_dac: sign and 6-bit magnitude threshold for the slicer's threshold pair",
     "* Written by generators/thr_dac.py, so edit that and run it again.",
     "* Device names start with N because the models load through OSDI. Junctions: 54 nm x 27 nm diffusion a fin.",
     "* Each transistor's delvtrand is a parameter, zero unless a mismatch testbench sets it.",
     ".subckt thr_dac s b5 b4 b3 b2 b1 b0 thp thn vdd vss",
     "PARAMS",
     "",
     "* The magnitude pulls up and dn apart by binary conductances to the bit levels. up takes each bit",
     "* and dn its inverse, and dn's fixed pull-up is short by the bits' total conductance, so code 0",
     "* gives up = dn at the common mode with equal source resistance on both.",
     "",
     "* bit buffers"]
nets = ["s", "sb", "thp", "thn", "up", "dn"]
for bit in range(6):
    # upper bits drive the lowest resistors, so their drivers are wider to keep Ron under 1 %
    L += inverter(f"i{bit}", f"nb{bit}", f"b{bit}", max(1, 2 ** bit // 8))
    L += inverter(f"j{bit}", f"bb{bit}", f"nb{bit}", max(1, 2 ** bit // 8))
    nets += [f"b{bit}", f"nb{bit}", f"bb{bit}"]
L += ["", "* binary conductances"]
for bit in range(6):
    resistor = 1 / (2 ** bit * g0)
    L.append(f"Ru{bit} up bb{bit} {r(resistor)}")
    L.append(f"Rd{bit} dn nb{bit} {r(resistor)}")
L += ["", "* common mode",
      f"Ruu up vdd {r(1 / g_up)}", f"Rud up vss {r(1 / g_dn)}",
      f"Rdu dn vdd {r(1 / (g_up - 63 * g0))}", f"Rdd dn vss {r(1 / (g_dn + 63 * g0))}",
      "", "* sign: s high puts up on thp, a positive threshold",
      *inverter("is", "sb", "s"),
      *tgate("tpu", "thp", "up", "s", "sb"),
      *tgate("tnd", "thn", "dn", "s", "sb"),
      *tgate("tpd", "thp", "dn", "sb", "s"),
      *tgate("tnu", "thn", "up", "sb", "s"),
      "", "* decoupling against the slicers' kickback",
      f"Cdp thp vss {{{P['cdec'] * 1e15:.3g}f*cscale}}", f"Cdn thn vss {{{P['cdec'] * 1e15:.3g}f*cscale}}",
      "", "* wire load"]
for net in nets:
    L.append(f"Cw{net} {net} vss {{cwire*cscale}}")
L.append(".ends thr_dac")
(Path(__file__).resolve().parent.parent / "spice/thr_dac.sp").write_text(("\n".join(L) + "\n").replace("PARAMS", params()))
