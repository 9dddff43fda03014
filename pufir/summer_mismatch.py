"""The summer's cross-coupled pair and offset trim with threshold mismatch on the load and taps:
python -m pufir.summer_mismatch."""

import re
import sys

import numpy as np

from pufir import delay, spice
from pufir.deck import SUMMER_TRIM_BITS, tap_size

SEEDS = range(1, 31)
TEMPERATURES = (0, 100)
TRIM_FULL_SCALE = 2 ** SUMMER_TRIM_BITS - 1
PAIR_PREFIX = "ncc"
TEST_FREQUENCY = 10e6


OUTPUTS = {"outp": "sump", "outn": "sumn"}


def pair_devices(load_text):
    """(name, gate node) of every device of the summer's cross-coupled pair in a flattened load: the
    devices named Ncc... whose gate sits on an output."""
    found = []
    for line in load_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith(PAIR_PREFIX) and words[2].lower() in OUTPUTS:
            found.append((words[0], words[2]))
    return found


def gates_held(load_text):
    """The load with each pair device's gate on a node of its own (gate_NAME), which the deck drives
    from the output it was on, or from a held level, so the pair's transconductance can be taken out of
    the small signal while its operating point stays."""
    lines = []
    for line in load_text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith(PAIR_PREFIX) and words[2].lower() in OUTPUTS:
            words[2] = f"gate_{words[0].lower()}"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def sized_tap(netlist, tap):
    """The netlist with ffe_tap's default sizes set to this tap's, which a flattened copy keeps."""
    header = re.compile(r"^(\.subckt ffe_tap .*?)((?:\s+\w+=\S+)+)\s*$", re.IGNORECASE | re.MULTILINE)
    found = header.search(netlist)
    if not found:
        raise ValueError("no ffe_tap subcircuit with default sizes in the netlist")
    return netlist[:found.start()] + f"{found.group(1)} {tap_size(tap)}" + netlist[found.end():]


def trim_levels(code):
    """Sign pin st6 and magnitude pins st5..st0 of a summer trim code."""
    if abs(code) > TRIM_FULL_SCALE:
        raise ValueError(f"summer trim code {code} out of range")
    levels = {"st6": int(code >= 0)}
    for bit in range(SUMMER_TRIM_BITS - 1, -1, -1):
        levels[f"st{bit}"] = (abs(code) >> bit) & 1
    return levels


def deck(corner, seed, sigma=None, trim=0, iref_guess=0.33):
    """The summer with seed's draws on its load and taps (none for seed 0), every weight at code 0,
    four slicers as its load, and the line's common mode from the termination and one stage."""
    netlist = corner.netlist.read_text()
    sigma = 0.0 if seed == 0 else (corner["vt_sigma"] if sigma is None else sigma)
    rng = np.random.default_rng(seed)
    drawn = spice.mismatched(netlist, "ffe_load", rng, sigma, name="ffe_load_mm")
    pairs = pair_devices(drawn)
    load = gates_held(drawn)
    if not pairs:
        raise ValueError("ffe_load has no cross-coupled pair (devices named Ncc...)")
    taps = [spice.mismatched(sized_tap(netlist, tap), "ffe_tap", rng, sigma, name=f"ffe_tap_mm{tap}")
            for tap in range(5)]
    load_ports = spice.subcircuits(netlist)["ffe_load"][0]
    held = [f"gate_{name.lower()}" for name, _ in pairs]
    lines = [
        f"* summer with mismatch, seed {seed}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        # the held gates become ports of the copy, so the deck can drive them
        load.replace(".subckt ffe_load_mm " + " ".join(load_ports),
                     ".subckt ffe_load_mm " + " ".join(load_ports + held), 1),
        "\n".join(taps),
        # 1 Gohm on every node: with 1 Tohm one seed at ss found no operating point at 0 C
        ".option rshunt=1e9",
        ".options klu",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref {20u/rscale}",
        "Xbias iref nb_dly nb_tap nb_clk pb_sum vdd 0 bias",
        f".nodeset v(iref)={iref_guess} v(nb_dly)=0.33 v(nb_tap)=0.33 v(nb_clk)=0.33 v(pb_sum)=0.38",
        "",
        "* termination and one stage at trim code 5 for the line's common mode",
        "Xterm padp padn in0p in0n vtt vdd 0 rx_term",
        "Vtrim3 trim3 0 0", "Vtrim2 trim2 0 {vdd}", "Vtrim1 trim1 0 0", "Vtrim0 trim0 0 {vdd}",
        "Xline in0p in0n linep linen trim3 trim2 trim1 trim0 nb_dly vdd 0 dly_stage",
        f".nodeset v(xline.vctl)={delay.CONTROL_GUESS[corner.name]}",
        "Ecm cm 0 vol='(v(linep)+v(linen))/2'",
        "",
        "* every weight at code 0, both lower-pair gates at the weight DAC's midscale",
        "Vw wz 0 {0.65*vdd}",
        "Xt0 in0p in0n wz wz sump sumn nb_tap vdd 0 ffe_tap_mm0",
    ]
    for tap in range(1, 5):
        lines.append(f"Xt{tap} cm cm wz wz sump sumn nb_tap vdd 0 ffe_tap_mm{tap}")
    trims = trim_levels(trim)
    lines += [f"Vst{bit} pin_st{bit} 0 {{{trims[f'st{bit}']}*vdd}}" for bit in range(SUMMER_TRIM_BITS, -1, -1)]
    pins = " ".join(f"pin_st{bit}" for bit in range(SUMMER_TRIM_BITS, -1, -1))
    # Each held gate follows its output while v(follow) is 1, and sits at v(level_NAME) while it is 0,
    # which passes no small signal.
    drives = []
    for name, gate in pairs:
        node = OUTPUTS[gate.lower()]
        key = name.lower()
        drives += [f"Vlevel_{key} level_{key} 0 0",
                   f"Bgate_{key} gate_{key} 0 v=v(follow)*v({node})+(1-v(follow))*v(level_{key})"]
    lines += ["Vfollow follow 0 1"] + drives
    gates = " ".join(f"gate_{name.lower()}" for name, _ in pairs)
    lines.append(f"Xload sump sumn pb_sum {pins} vdd 0 {gates} ffe_load_mm")
    lines += ["", "* four slicers as the summer's load, clock high, threshold at zero",
              "Vck ck 0 {vdd}", "Vtsign tsign 0 {vdd}", "Rzero lo 0 100",
              "Xthr lo lo lo lo lo lo lo thp thn vdd 0 thr_dac"]
    for slicer in range(4):
        lines.append(f"Xsl{slicer} sump sumn thp thn ck sl{slicer}p sl{slicer}n tsign lo lo lo lo lo lo lo vdd 0 slicer")
    lines += ["", "* test current into sump and out of sumn", "Isum sumn sump dc 0 ac 1"]

    # Vectors made before the first analysis live in the constant plot and outlast each analysis.
    control = [".control"] + [f"let {name} = 0" for name in ("offset", "held", "net", "positive", "drift")]
    for temperature in TEMPERATURES:
        control += [f"option temp={temperature}", "alter Vfollow dc = 1", "op",
                    "let offset = v(sump)-v(sumn)", f"echo offset_{temperature} = $&offset"]
        for name, gate in pairs:
            node = OUTPUTS[gate.lower()]
            control += [f"let held = v({node})", f"alter Vlevel_{name.lower()} dc = $&held"]
        control += [
            f"ac lin 1 {TEST_FREQUENCY:.3e} {TEST_FREQUENCY:.3e}",
            "let net = real(2/(v(sump)-v(sumn)))",
            f"echo net_{temperature} = $&net",
            # the same operating point with the pair's gates held: the positive conductance alone
            "alter Vfollow dc = 0",
            "op",
            "let drift = v(sump)-v(sumn)-offset",
            f"echo drift_{temperature} = $&drift",
            f"ac lin 1 {TEST_FREQUENCY:.3e} {TEST_FREQUENCY:.3e}",
            "let positive = real(2/(v(sump)-v(sumn)))",
            f"echo positive_{temperature} = $&positive",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + control)


FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(log_text):
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"unreadable figure: {line}")
    return found


def seed_figures(found):
    """Offset (V) and pair ratio at each temperature end of one seed's run."""
    result = {}
    for temperature in TEMPERATURES:
        names = [f"{key}_{temperature}" for key in ("offset", "net", "positive", "drift")]
        missing = [name for name in names if name not in found or not np.isfinite(found[name])]
        if missing:
            raise ValueError(f"run lacks {', '.join(missing)}")
        positive, net = found[f"positive_{temperature}"], found[f"net_{temperature}"]
        if not positive > 0:
            raise ValueError(f"positive conductance {positive} at {temperature} C")
        # the held gates must leave the operating point where it was
        if abs(found[f"drift_{temperature}"]) > 1e-4:
            raise ValueError(f"holding the pair's gates moved the summer by {found[f'drift_{temperature}']} V")
        result[temperature] = dict(offset=found[f"offset_{temperature}"], ratio=(positive - net) / positive)
    return result


def summarise(seeds, reach):
    """Worst ratio over the seeds and temperatures, the offsets' sigma, and the trim's reach over it.

    seeds maps each seed to seed_figures; reach is the nominal summer's smaller shift from trim code 0
    to either end (V)."""
    if len(seeds) < 2:
        raise ValueError("need two seeds or more")
    ratios = [(figures[temperature]["ratio"], seed, temperature)
              for seed, figures in seeds.items() for temperature in TEMPERATURES]
    worst = max(ratios)
    offsets = np.array([figures[temperature]["offset"] for figures in seeds.values() for temperature in TEMPERATURES])
    # sigma about zero, every seed counted
    sigma = float(np.sqrt(np.mean(offsets ** 2)))
    if not reach > 0 or not sigma > 0:
        raise ValueError(f"trim reach {reach} or offset sigma {sigma} is not positive")
    return dict(cc_ratio_seeds=worst[0], cc_ratio_worst_seed=worst[1], cc_ratio_worst_temp=worst[2],
                summer_offset_sigma_mv=sigma * 1e3, summer_offset_max_mv=float(np.max(np.abs(offsets))) * 1e3,
                summer_trim_reach_mv=reach * 1e3, summer_trim_reach_ratio=reach / sigma)


def trim_reach(corner, workdir):
    """Smaller shift of the nominal summer from trim code 0 to +63 and to -63, at both temperatures."""
    shifts = {}
    for code in (0, TRIM_FULL_SCALE, -TRIM_FULL_SCALE):
        log = spice.run(deck(corner, 0, trim=code), workdir, f"trim{code:+d}")
        found = figures(log)
        shifts[code] = [found[f"offset_{temperature}"] for temperature in TEMPERATURES]
    reach = min(abs(shifts[code][index] - shifts[0][index])
                for code in (TRIM_FULL_SCALE, -TRIM_FULL_SCALE) for index in range(len(TEMPERATURES)))
    return reach


def main():
    corner = spice.corner_from_env()
    workdir = spice.work_dir(f"summer_mismatch_{corner.name}")
    seeds = {}
    for seed in SEEDS:
        try:
            log = spice.run(deck(corner, seed), workdir, f"seed{seed}")
        except spice.SpiceError:
            # the same deck from another starting value of the bias reference
            print(f"seed {seed}: no operating point, run again from iref at 0.36 V", file=sys.stderr)
            log = spice.run(deck(corner, seed, iref_guess=0.36), workdir, f"seed{seed}_again")
        seeds[seed] = seed_figures(figures(log))
        print(f"seed {seed}: " + "  ".join(f"{temperature} C ratio {values['ratio']:.3f} offset "
                                           f"{values['offset'] * 1e3:.2f} mV" for temperature, values in seeds[seed].items()),
              file=sys.stderr)
    summary = summarise(seeds, trim_reach(corner, workdir))
    for name, value in summary.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
