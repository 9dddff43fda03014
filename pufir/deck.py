"""Deck pieces shared by the lane and block benches: bench transmitter, clocks, codes and the slice."""

from dataclasses import dataclass, field

from pufir import prbs

UI = 62.5e-12
BIT_RATE = 16e9
CLOCK_PERIOD = 2 * UI

TAPS = 5
WEIGHT_BITS = 5
WEIGHT_FULL_SCALE = 2 ** WEIGHT_BITS - 1

# Fins of each tap's tail, lower pair and quad, as instanced in pufir_rx. The tails were chosen by
# the reference eye with the sizes as variables at ss and by training on the model, taps 3 and 4 at
# the least size allowed. The
# pair and quad keep the first cut's proportion to the tail (24 and 40 fins on 90), so every tap
# steers alike at a given code and the cursor's transfer serves all five.
TAP_FINS = ((216, 58, 96), (16, 4, 8), (144, 38, 64), (8, 2, 4), (8, 2, 4))
PAIR_PER_TAIL = 24 / 90
QUAD_PER_TAIL = 40 / 90

# Dummy gate fins beside the lighter taps on stage outputs, so that every stage of the line carries
# tap 2's quad gate load and one trim code serves all four. Tap 0 sits on the termination, not on a
# stage.
TAP_DUMMY_FINS = (0, 62, 0, 67, 67)

SLICERS = ("sd0", "se0", "sd1", "se1")
SLICER_TRIM_BITS = 7     # magnitude bits of a slicer trim, behind its sign
SUMMER_TRIM_BITS = 6


@dataclass
class Codes:
    """Every code pin of pufir_rx, as signed integers."""

    delay_trim: int = 8
    weights: list = field(default_factory=lambda: [0] * TAPS)
    summer_trim: int = 0
    threshold: int = 0
    slicer_trims: dict = field(default_factory=lambda: {name: 0 for name in SLICERS})

    def pins(self):
        """Pin name to logic level, in the order of the subcircuit's ports."""
        levels = {}
        for bit in range(3, -1, -1):
            levels[f"dt{bit}"] = (self.delay_trim >> bit) & 1
        for tap, weight in enumerate(self.weights):
            if abs(weight) > WEIGHT_FULL_SCALE:
                raise ValueError(f"tap {tap} weight {weight} is out of range")
            levels[f"w{tap}s"] = int(weight >= 0)
            for bit in range(4, -1, -1):
                levels[f"w{tap}b{bit}"] = (abs(weight) >> bit) & 1
        levels.update(signed_bits("st", self.summer_trim, SUMMER_TRIM_BITS, sign_name="st6",
                                  bit_name="st{}"))
        levels["ths"] = int(self.threshold >= 0)
        for bit in range(5, -1, -1):
            levels[f"thb{bit}"] = (abs(self.threshold) >> bit) & 1
        for name in SLICERS:
            levels.update(signed_bits(name, self.slicer_trims[name], SLICER_TRIM_BITS,
                                      sign_name=f"{name}t7", bit_name=name + "t{}"))
        return levels


def tap_size(tap):
    """The ffe_tap instance parameters of one tap."""
    tail, pair, quad = TAP_FINS[tap]
    return f"tail_fins={tail} pair_fins={pair} quad_fins={quad}"


def tap_dummy(tap, plus, minus, ground="0"):
    """The tap_dummy instance beside one tap, as a list of no lines or one."""
    fins = TAP_DUMMY_FINS[tap]
    return [f"Xtd{tap} {plus} {minus} {ground} tap_dummy dummy_fins={fins}"] if fins else []


def signed_bits(prefix, value, magnitude_bits, sign_name, bit_name):
    if abs(value) >= 2 ** magnitude_bits:
        raise ValueError(f"{prefix} code {value} is out of range")
    levels = {sign_name: int(value >= 0)}
    for bit in range(magnitude_bits - 1, -1, -1):
        levels[bit_name.format(bit)] = (abs(value) >> bit) & 1
    return levels


RX_PORTS_HEAD = ["padp", "padn", "ckp", "ckn", "iref", "vdd", "vss"]
RX_PORTS_TAIL = ([f"q0{bit}" for bit in range(3, -1, -1)] + [f"r0{bit}" for bit in range(3, -1, -1)]
                 + [f"q1{bit}" for bit in range(3, -1, -1)] + [f"r1{bit}" for bit in range(3, -1, -1)]
                 + ["ck2g"])


def slice_instance(codes):
    """The pufir_rx instance and one static source a code pin, at 0 or vdd."""
    pins = codes.pins()
    lines = ["* code pins"]
    for pin, level in pins.items():
        lines.append(f"Vc_{pin} c_{pin} 0 {{{level}*vdd}}")
    nodes = [("0" if port == "vss" else port) for port in RX_PORTS_HEAD]
    nodes += [f"c_{pin}" for pin in pins] + RX_PORTS_TAIL
    lines.append("* slice")
    body = " ".join(nodes)
    lines.append(f"Xrx {body} pufir_rx")
    return "\n".join(lines)


def clock_start():
    """Holds the clock receiver's two chains at opposite rails for the operating point.

    Its DC solution has both chains at mid-rail, where the slicers and deserialisers behind it
    leave the operating point without a solution."""
    return ".ic v(xrx.xclk.bp)=0 v(xrx.xclk.bn)={vdd} v(xrx.xclk.cp)={vdd} v(xrx.xclk.cn)=0"


# Starting value of the bias reference. At ff the lane found no operating point from 0.33 V.
IREF_GUESS = {"tt": 0.33, "ss": 0.33, "ff": 0.36}


def loop_nodesets(corner_name="tt"):
    """Starting values for the bias and each delay stage's loops, for a second try at the lane's
    operating point."""
    lines = [f".nodeset v(iref)={IREF_GUESS[corner_name]} v(xrx.nb_dly)=0.33 v(xrx.nb_tap)=0.33 "
             "v(xrx.nb_clk)=0.33 v(xrx.pb_sum)=0.38"]
    lines += [f".nodeset v(xrx.xd{stage}.vctl)=0.4 v(xrx.xd{stage}.oe1p)=0.5 v(xrx.xd{stage}.oe1n)=0.5 "
              f"v(xrx.xd{stage}.oe2p)=0.46 v(xrx.xd{stage}.oe2n)=0.46" for stage in range(1, 5)]
    return "\n".join(lines)


def idle_trim_nodesets(codes):
    """Starting values at vdd for the source drains of the summer trim's low bits.

    Both switches of a low bit are off and leave its drain (td) to leakage alone. At summer trim 0
    the lane's operating point at ff failed without these, so each idle drain starts where it settles."""
    magnitude = abs(codes.summer_trim)
    idle = [bit for bit in range(SUMMER_TRIM_BITS) if not (magnitude >> bit) & 1]
    if not idle:
        return ""
    return ".nodeset " + " ".join(f"v(xrx.xload.xt{bit}.td)={{vdd}}" for bit in idle)


def supplies():
    return "\n".join([
        "* supply and reference, the reference drawn from the slice's supply",
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref {20u/rscale}",
    ])


def transmitter(points, breakpoints=True):
    """Bench transmitter: open-circuit differential PWL behind 50 ohm a side, pads, board AC coupling.

    points is the open-circuit differential voltage in time; each side carries half of it around 0.
    Without breakpoints the sources are behavioural, which trace the same corners but leave the time
    steps to the simulator.
    """
    if breakpoints:
        source = prbs.differential_pwl_text("tx", "txsp", "txsn", points).rstrip()
    else:
        source = "\n".join([behavioural_pwl("txp", "txsp", points, 0.5), behavioural_pwl("txn", "txsn", points, -0.5)])
    lines = [
        "* bench transmitter, 50 ohm a side, pad capacitance at the far end",
        source,
        "Rtxp txsp txp 50",
        "Rtxn txsn txn 50",
        "Ctxp txp 0 {pad_cap}",
        "Ctxn txn 0 {pad_cap}",
        "* channel",
        "Xch txp txn chp chn host_trace",
        "* board coupling capacitors",
        "Cacp chp padp 100n",
        "Cacn chn padn 100n",
        "* receiver pads",
        "Cpadp padp 0 {pad_cap*cscale}",
        "Cpadn padn 0 {pad_cap*cscale}",
    ]
    return "\n".join(lines)


def behavioural_pwl(name, node, points, scale, per_line=4):
    """A B source to ground following the PWL points times scale."""
    times = [time for time, _ in points]
    if len(points) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("a PWL needs two or more points at increasing times")
    pairs = [f"{time:.6e}, {value * scale:.9g}" for time, value in points]
    lines = [f"B{name} {node} 0 V=pwl(time,"]
    for index in range(0, len(pairs), per_line):
        last = index + per_line >= len(pairs)
        lines.append("+ " + ", ".join(pairs[index:index + per_line]) + (")" if last else ","))
    return "\n".join(lines)


def bench_clock(first_rise, stop, breakpoints=True):
    """Complementary 8 GHz clocks, 0.3 Vpp a side, 15 ps edges, behind 50 ohm a side.

    first_rise is when ckp first crosses ckn going up, which sets the sampling phase. Without
    breakpoints the same trapezoids come from behavioural sources.
    """
    edge = 15e-12
    high = CLOCK_PERIOD / 2 - edge
    delay = first_rise - edge / 2
    while delay < 0:
        delay += CLOCK_PERIOD
    low, top = "{vdd/2-0.15}", "{vdd/2+0.15}"
    if breakpoints:
        sources = [
            f"Vckp cksp 0 PULSE({low} {top} {delay:.6e} {edge:.3e} {edge:.3e} {high:.6e} {CLOCK_PERIOD:.6e})",
            f"Vckn cksn 0 PULSE({top} {low} {delay:.6e} {edge:.3e} {edge:.3e} {high:.6e} {CLOCK_PERIOD:.6e})",
        ]
    else:
        # a PULSE sets four breakpoints a cycle, after each of which the simulator cuts its step tenfold
        phase = f"(time-{delay:.6e}-{CLOCK_PERIOD:.6e}*floor((time-{delay:.6e})/{CLOCK_PERIOD:.6e}))"
        level = (f"(time < {delay:.6e} ? 0 : max(0, min(1, min({phase}/{edge:.3e}, "
                 f"({2 * edge + high:.6e}-{phase})/{edge:.3e}))))")
        sources = [f"Bckp cksp 0 V={low} + 0.3*{level}", f"Bckn cksn 0 V={top} - 0.3*{level}"]
    return "\n".join(["* bench clock"] + sources + ["Rckp cksp ckp 50", "Rckn cksn ckn 50"])
