"""Block decks at the corner: tap pulse responses, weight and trim transfers, slicer steps and the clock delay."""

import copy
from pathlib import Path

import numpy as np

from pufir import channel, deck, junctions, prbs
from pufir.waveform import crossings
from pufir.spice import ROOT, merged_units, read_wrdata, run

SLICER_LOAD = "\n".join(
    f"Xs{index} sump sumn thp thn ckoff s{index}p s{index}n t7 t0 t0 t0 t0 t0 t0 t0 vdd 0 slicer"
    for index in range(4))


def shared_corner(corner, workdir):
    """The corner with a copy of its netlist for nominal decks, its parallel units merged.

    These decks draw no mismatch, so each group of parallel units can be one device of the summed fins."""
    text = merged_units(corner.netlist.read_text())
    path = Path(workdir) / "block_cells.spice"
    path.write_text(text)
    shared = copy.copy(corner)
    shared.netlist = path
    return shared


def header(corner):
    # KLU factors the ladder and the slice twenty times faster than the default sparse solver
    return "\n".join([f".include {corner.header}", f".include {corner.netlist}",
                      f".include {ROOT / 'spice/pufir_rx.sp'}", ".options klu"])


def front_end(codes, slicers=True):
    """Bias, termination, delay line, taps and summer, loaded by four slicers held in reset.

    Without the slicers the summer is unloaded, which leaves a DC transfer unchanged and costs a
    third of the devices."""
    pins = codes.pins()
    lines = ["* code pins"]
    for pin, level in pins.items():
        lines.append(f"Vc_{pin} c_{pin} 0 {{{level}*vdd}}")
    lines += [
        "Xbias iref nb_dly nb_tap nb_clk pb_sum vdd 0 bias",
        "Xterm padp padn in0p in0n vtt vdd 0 rx_term",
    ]
    for stage in range(1, 5):
        lines.append(f"Xd{stage} in{stage - 1}p in{stage - 1}n in{stage}p in{stage}n "
                     "c_dt3 c_dt2 c_dt1 c_dt0 nb_dly vdd 0 dly_stage")
    for tap in range(deck.TAPS):
        bits = " ".join(f"c_w{tap}b{bit}" for bit in range(4, -1, -1))
        lines.append(f"Xw{tap} c_w{tap}s {bits} w{tap}p w{tap}n vdd 0 wdac")
        lines.append(f"Xt{tap} in{tap}p in{tap}n w{tap}p w{tap}n sump sumn nb_tap vdd 0 ffe_tap {deck.tap_size(tap)}")
        lines += deck.tap_dummy(tap, f"in{tap}p", f"in{tap}n")
    trims = " ".join(f"c_st{bit}" for bit in range(6, -1, -1))
    lines.append(f"Xload sump sumn pb_sum {trims} vdd 0 ffe_load")
    if not slicers:
        return "\n".join(lines)
    lines += [
        "* slicer inputs as the summer's load, clock held low",
        "Vckoff ckoff 0 0",
        "Vt7 t7 0 {vdd}",
        "Vt0 t0 0 0",
        "Xthr c_ths c_thb5 c_thb4 c_thb3 c_thb2 c_thb1 c_thb0 thp thn vdd 0 thr_dac",
        SLICER_LOAD,
    ]
    return "\n".join(lines)


PULSE_SPAN = 0.8e-9          # after the channel's delay, 12.8 UI of tail
PULSE_STEP = 4e-12


def pulse_deck(corner, tap, settle, span, step=PULSE_STEP):
    """One tap at full scale, the others at zero, and one transmitted bit of +A on a quiet line."""
    weights = [0] * deck.TAPS
    weights[tap] = deck.WEIGHT_FULL_SCALE
    codes = deck.Codes(delay_trim=corner.delay_trim, weights=weights)
    amplitude = corner["tx_vppd"] / 2
    points = prbs.pulse_pwl(amplitude, corner["tx_edge"], deck.UI, settle)
    # the response is read up to settle + span, and the stop one step beyond keeps its last point
    stop = settle + span + step
    return "\n".join([
        f"* pulse response of tap {tap}",
        header(corner),
        channel.ladder_text(),
        deck.supplies(),
        deck.transmitter(points),
        front_end(codes),
        # small signals only, so the step is left to the truncation error
        f".tran {step} {stop:.6e} 0 {step}",
        ".control",
        "run",
        f"wrdata pulse{tap}.txt v(sump)-v(sumn) v(in{tap}p)-v(in{tap}n) v(padp)-v(padn)",
        ".endc",
        ".end",
    ])


def pulse_responses(corner, workdir, settle=0.05e-9, span=None, step=PULSE_STEP, with_baselines=False):
    """Summer pulse response of each tap at full scale, on a grid of 0.5 ps from the bit's start.

    Returns (time, responses), and with_baselines adds the summer's level before the pulse arrives."""
    span = channel.delay() + PULSE_SPAN if span is None else span
    responses, baselines = [], []
    for tap in range(deck.TAPS):
        run(pulse_deck(corner, tap, settle, span, step), workdir, f"pulse{tap}")
        data = read_wrdata(workdir / f"pulse{tap}.txt", ["sum", "line", "pad"])
        grid = np.arange(settle, settle + span, 0.5e-12)
        baseline = np.interp(settle * 0.9, data["time"], data["sum"])
        responses.append(np.interp(grid, data["time"], data["sum"]) - baseline)
        baselines.append(float(baseline))
    time = np.arange(len(responses[0])) * 0.5e-12
    return (time, np.array(responses), np.array(baselines)) if with_baselines else (time, np.array(responses))


SUMMER_TRIMS = (-63, 0, 63)


def code_drivers(pins, sign, bits, sweep):
    """B sources that set a sign-magnitude code's pins from the swept voltage v(sweep), one volt a code.

    One DC sweep then steps through every code from the last solution, where an operating point for
    each code costs a fresh solve."""
    magnitude = f"floor(abs(v({sweep}))+0.5)"
    lines = [f"B{sign} {sign} 0 V={{vdd}}*(v({sweep}) > -0.5 ? 1 : 0)"]
    for bit, pin in enumerate(reversed(bits)):
        lines.append(f"B{pin} {pin} 0 V={{vdd}}*(floor({magnitude}/{2 ** bit})-2*floor({magnitude}/{2 ** (bit + 1)}))")
    return lines


# Open-circuit drive at the pads for a given amplitude at in0: half is lost in the 50 ohm source,
# and the termination passes a quarter of the rest.
PAD_DRIVE = 8


def transfer_deck(corner, tap, amplitudes):
    """DC transfer of one tap at every signed code, into the summer with the other taps at zero,
    then the summer alone at three trim codes with every weight at zero.

    The tap sits on its own line node, driven from the pads through the termination and the stages
    before it, so it sees their source impedance, common mode and compression. The amplitudes are
    aimed at in0, and the deck writes what reaches the tap."""
    lines = [f"* weight transfer of tap {tap}", header(corner), ".option itl2=200", deck.supplies()]
    codes = deck.Codes(delay_trim=corner.delay_trim, weights=[0] * deck.TAPS)
    weight_pins = [f"c_w{tap}b{bit}" for bit in range(4, -1, -1)]
    trim_pins = [f"c_st{bit}" for bit in range(5, -1, -1)]
    swept = set(weight_pins + trim_pins + [f"c_w{tap}s", "c_st6"])
    text = "\n".join(line for line in front_end(codes, slicers=False).splitlines()
                     if not (line.startswith("Vc_") and line.split()[1] in swept))
    # The drive reaches every line node, so each other tap takes its node's common mode alone, or its
    # leak at code 0 (about 0.1 % of full scale) would count in this tap's gains.
    for other in range(deck.TAPS):
        if other != tap:
            text = text.replace(f"Xt{other} in{other}p in{other}n", f"Xt{other} cm{other} cm{other}")
            text += f"\nEcm{other} cm{other} 0 vol='(v(in{other}p)+v(in{other}n))/2'"
    lines.append(text)
    lines += code_drivers(weight_pins, f"c_w{tap}s", weight_pins, "wcode")
    lines += code_drivers(trim_pins, "c_st6", trim_pins, "stcode")
    lines += ["Vwcode wcode 0 0", "Vstcode stcode 0 0",
              "* transmitter behind 50 ohm a side around the termination's own level, as behind the",
              "* board's coupling capacitors",
              "Evp txp vtt vin 0 0.5", "Evn txn vtt vin 0 -0.5", "Rtxp txp padp 50", "Rtxn txn padn 50",
              "Vin vin 0 0"]
    # A DC sweep would let each stage's offset loop cancel the drive, so a 0 V source across the
    # loop's sense capacitor holds it at its zero-input state, as the capacitor does at signal rates.
    lines += [f"Vhold{stage} xd{stage}.senp xd{stage}.senn 0" for stage in range(1, 5)]
    low, high = PAD_DRIVE * min(amplitudes), PAD_DRIVE * max(amplitudes)
    increment = (high - low) / (len(amplitudes) - 1)
    full = deck.WEIGHT_FULL_SCALE
    vectors = f"v(sump) v(sumn) v(wcode) v(in{tap}p)-v(in{tap}n)"
    # The sign swaps the quad's halves, so the negative codes mirror the positive ones and only
    # full scale is run at both signs to check it. Each code gets a sweep of its own from a fresh
    # operating point, because a sweep stepping the code fell back to gmin stepping at most codes at ff.
    # wrdata then appends each code's rows, so transfers() must remove the files of an earlier run.
    control = [".control",
               "set appendwrite",
               "let code = 0",
               f"while code < {full + 0.5}",
               "alter Vwcode = code",
               f"dc Vin {low:.4f} {high:.4f} {increment:.4f}",
               f"wrdata transfer{tap}.txt {vectors}",
               "destroy all",
               "let code = code + 1",
               "end",
               "unset appendwrite",
               "alter Vwcode = 0",
               f"dc Vin {low:.4f} {high:.4f} {increment:.4f} Vwcode {-full} {-full} 1",
               f"wrdata negative{tap}.txt {vectors}",
               f"dc Vstcode {SUMMER_TRIMS[0]} {SUMMER_TRIMS[-1]} {SUMMER_TRIMS[-1]}",
               f"wrdata summer{tap}.txt v(sump) v(sumn)",
               ".endc", ".end"]
    return "\n".join(lines + control)


def weight_transfer(corner, workdir, tap=1, amplitudes=(-0.05, -0.025, 0.0, 0.025, 0.05)):
    """Each signed code's gain at +-50 mV, relative to full scale, and the linearity at two amplitudes."""
    gains, table, _ = transfers(corner, workdir, tap, amplitudes)
    return gains, table


def transfers(corner, workdir, tap=1, amplitudes=(-0.05, -0.025, 0.0, 0.025, 0.05)):
    """weight_transfer's gains and table, and the summer with every weight at zero:
    dict(offset, trim_step, common_mode), offset and common mode at trim 0 and the step in V a code."""
    for name in (f"transfer{tap}.txt", f"negative{tap}.txt", f"summer{tap}.txt"):
        (workdir / name).unlink(missing_ok=True)
    run(transfer_deck(corner, tap, amplitudes), workdir, f"transfer{tap}")
    data = read_wrdata(workdir / f"transfer{tap}.txt", ["sump", "sumn", "code", "input"])
    count = deck.WEIGHT_FULL_SCALE + 1
    if len(data["time"]) != count * len(amplitudes):
        raise RuntimeError(f"transfer deck: {len(data['time'])} points for {count} codes")
    reached = np.ptp(data["input"]) / (max(amplitudes) - min(amplitudes))
    if not 0.5 < reached < 1.5:
        raise RuntimeError(f"transfer deck: tap {tap} gets {reached:.3f} of the drive aimed at in0")
    table = {}
    for index in range(count):
        rows = slice(index * len(amplitudes), (index + 1) * len(amplitudes))
        weight = int(round(data["code"][rows][0]))
        if weight != index or np.ptp(data["code"][rows]) > 1e-6:
            raise RuntimeError(f"transfer deck: rows out of order at code {weight}")
        table[weight] = (data["input"][rows], data["sump"][rows] - data["sumn"][rows])
    negative = read_wrdata(workdir / f"negative{tap}.txt", ["sump", "sumn", "code", "input"])
    if len(negative["time"]) != len(amplitudes):
        raise RuntimeError(f"transfer deck: {len(negative['time'])} points at code -31")
    mirrored = negative["sump"] - negative["sumn"]
    full_scale = table[deck.WEIGHT_FULL_SCALE][1]
    if abs((mirrored[-1] - mirrored[0]) + (full_scale[-1] - full_scale[0])) > 0.02 * abs(full_scale[-1] - full_scale[0]):
        raise RuntimeError("transfer deck: code -31 does not mirror code +31")
    for weight in range(1, count):
        amplitude, out = table[weight]
        table[-weight] = (amplitude, -out)
    full = table[deck.WEIGHT_FULL_SCALE]
    full_swing = full[1][-1] - full[1][0]
    gains = {weight: (out[-1] - out[0]) / full_swing for weight, (_, out) in table.items()}
    data = read_wrdata(workdir / f"summer{tap}.txt", ["sump", "sumn"])
    if len(data["time"]) != len(SUMMER_TRIMS):
        raise RuntimeError(f"summer trims: {len(data['time'])} points for {len(SUMMER_TRIMS)}")
    levels = dict(zip(SUMMER_TRIMS, zip(data["sump"] - data["sumn"], (data["sump"] + data["sumn"]) / 2)))
    summer = dict(offset=float(levels[0][0]), common_mode=float(levels[0][1]),
                  trim_step=float((levels[63][0] - levels[-63][0]) / 126))
    return gains, table, summer


def clock_deck(corner, stop=0.8e-9):
    """The clock receiver with its loads as in the slice: four slicers and both deserialisers."""
    return "\n".join([
        "* clock path delay",
        header(corner),
        # the transient's first point failed at ff without a shunt on every node
        ".option rshunt=1e12",
        "Vdd vdd 0 {vdd}",
        deck.bench_clock(0.2e-9, stop),
        "Xclk ckp ckn ck0 ck180 vdd 0 clk_rx",
        "* slicers at the summer's common mode, deciding on a small input",
        "Vcm cm 0 {vdd-0.15}",
        "Vsp sp 0 {vdd-0.14}",
        "Vsn sn 0 {vdd-0.16}",
        "Vlow low 0 0",
        "Xsd0 sp sn cm cm ck0 d0 d0b low low low low low low low low vdd 0 slicer",
        "Xse0 sp sn cm cm ck0 e0 e0b low low low low low low low low vdd 0 slicer",
        "Xsd1 sp sn cm cm ck180 d1 d1b low low low low low low low low vdd 0 slicer",
        "Xse1 sp sn cm cm ck180 e1 e1b low low low low low low low low vdd 0 slicer",
        "Xdes0 d0 e0 ck0 q03 q02 q01 q00 r03 r02 r01 r00 ck2g vdd vdd 0 des_1to4",
        "Xdes1 d1 e1 ck180 q13 q12 q11 q10 r13 r12 r11 r10 ck2g low vdd 0 des_1to4",
        "\n".join(f"Cq{half}{bit} q{half}{bit} 0 1f\nCr{half}{bit} r{half}{bit} 0 1f"
                  for half in (0, 1) for bit in range(4)),
        ".ic v(xclk.bp)=0 v(xclk.bn)={vdd} v(xclk.cp)={vdd} v(xclk.cn)=0 v(ck0)=0 v(ck180)={vdd}",
        f".tran 1p {stop:.6e} 0 2p",
        ".control",
        "run",
        "wrdata clock.txt v(ckp)-v(ckn) v(ck0) v(ck180)",
        ".endc",
        ".end",
    ])


def settled_delay(delays):
    """Where a delay that settles geometrically is heading, from its last three values (Aitken's rule).

    The receiver's input coupling settles with a time constant of about 0.3 ns, so the clock deck
    stops before the delay has settled and we extrapolate instead."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or len(delays) < 3 or not np.all(np.isfinite(delays)):
        raise ValueError("three or more finite delays are needed")
    first, second = delays[-2] - delays[-3], delays[-1] - delays[-2]
    if abs(second) < 0.02e-12:
        return float(delays[-1])
    ratio = second / first if first else np.inf
    if not 0 < ratio < 0.9:
        raise ValueError(f"the delay does not settle: steps of {first * 1e12:.3f} and {second * 1e12:.3f} ps")
    return float(delays[-1] + second * ratio / (1 - ratio))


def clock_delay(corner, workdir, stop=0.8e-9):
    """t_ck: from the bench clock's rising crossing to the next ck0 rising edge through vdd/2, settled."""
    run(clock_deck(corner, stop), workdir, "clock")
    data = read_wrdata(workdir / "clock.txt", ["bench", "ck0", "ck180"])
    bench = crossings(data["time"], data["bench"], 0.0, rising=True)
    ck0 = crossings(data["time"], data["ck0"], corner.vdd / 2, rising=True)
    delays = []
    for edge in bench[bench > 0.4e-9]:
        later = ck0[ck0 > edge]
        if len(later):
            delays.append(later[0] - edge)
    if len(delays) < 3:
        raise RuntimeError(f"clock deck: {len(delays)} ck0 edges after the bench clock's, 3 needed")
    return settled_delay(delays[-3:])


# Slicer steps

RAMP_CYCLES = 20
RAMP_START = 2 * deck.CLOCK_PERIOD
THRESHOLD_CODE = 16              # near the levels the training measures
TRIM_CODE = 63
SLICER_RAMPS = {
    # name: (threshold code, trim code, ramp start, ramp end), ramps in V differential
    "threshold": (THRESHOLD_CODE, 0, 0.0, 0.12),
    "trim": (None, TRIM_CODE, -0.2, 0.0),
    "data": (None, 0, -0.02, 0.02),
    "error": (0, 0, -0.02, 0.02),
}


def _fins(name, drain, gate, source, body, model, fins):
    return (f"N{name} {drain} {gate} {source} {body} {model} l=20n nfin={fins} "
            + junctions.junction_text(fins))


def slicer_clock():
    """The deck's 8 GHz trapezoid (15 ps edges) from a behavioural source on time.

    A PULSE source would set four breakpoints a cycle, each restarting the step at a tenth."""
    period, delay, edge, high = deck.CLOCK_PERIOD, deck.CLOCK_PERIOD / 2, 15e-12, 47.5e-12
    phase = f"(time-{delay:.6e}-{period:.6e}*floor((time-{delay:.6e})/{period:.6e}))"
    level = (f"(time < {delay:.6e} ? 0 : max(0, min(1, min({phase}/{edge:.3e}, "
             f"({2 * edge + high:.6e}-{phase})/{edge:.3e}))))")
    return f"Bck cks 0 V={{vdd}}*{level}"


def slicer_deck(corner, common_mode):
    """Four slicers clocked at 8 GHz on slow input ramps: an error slicer at a threshold code, a data
    slicer at a trim code, and a data and an error slicer at code 0."""
    stop = RAMP_START + (RAMP_CYCLES + 1) * deck.CLOCK_PERIOD
    lines = [
        "* slicer threshold and trim steps",
        header(corner),
        "Vdd vdd 0 {vdd}",
        "Vlow low 0 0",
        "Vhigh high 0 {vdd}",
        "* 8 GHz clock through an inverter chain, as the clock buffers drive the slicers",
        slicer_clock(),
        "Rck cks ck1 200",
    ]
    for stage, (fins_n, fins_p) in enumerate(((1, 2), (3, 4), (6, 8)), start=1):
        lines.append(_fins(f"ckn{stage}", f"ck{stage + 1}", f"ck{stage}", "0", "0", "nmos_lvt", fins_n))
        lines.append(_fins(f"ckp{stage}", f"ck{stage + 1}", f"ck{stage}", "vdd", "vdd", "pmos_lvt", fins_p))
    lines += [_fins("ckn4", "ck", "ck4", "0", "0", "nmos_lvt", 12),
              _fins("ckp4", "ck", "ck4", "vdd", "vdd", "pmos_lvt", 16),
              "* data slicers' threshold inputs from a DAC at code 0, as in the slice",
              "Xthz high low low low low low low thz thz vdd 0 thr_dac"]
    for name, (threshold, trim, low, high) in SLICER_RAMPS.items():
        ramp = (f"PWL(0 {low / 2:.5f} {RAMP_START:.4e} {low / 2:.5f} "
                f"{RAMP_START + RAMP_CYCLES * deck.CLOCK_PERIOD:.4e} {high / 2:.5f})")
        lines += [f"* {name}",
                  f"Vr{name} r{name} 0 {ramp}",
                  f"Ep{name} sp{name} 0 vol='{common_mode:.4f}+v(r{name})'",
                  f"En{name} sn{name} 0 vol='{common_mode:.4f}-v(r{name})'",
                  # the summer's output resistance as the source
                  f"Rp{name} sp{name} ip{name} {{300*rscale}}",
                  f"Rn{name} sn{name} in{name} {{300*rscale}}"]
        if threshold is None:
            thp = thn = "thz"
        else:
            levels = deck.Codes(threshold=threshold).pins()
            pins = " ".join("high" if levels[pin] else "low"
                            for pin in ["ths"] + [f"thb{bit}" for bit in range(5, -1, -1)])
            lines.append(f"Xth{name} {pins} thp{name} thn{name} vdd 0 thr_dac")
            thp, thn = f"thp{name}", f"thn{name}"
        levels = deck.signed_bits("t", trim, deck.SLICER_TRIM_BITS, sign_name="t7", bit_name="t{}")
        trims = " ".join("high" if levels[f"t{bit}"] else "low" for bit in range(7, -1, -1))
        lines += [f"Xs{name} ip{name} in{name} {thp} {thn} ck o{name} ob{name} {trims} vdd 0 slicer",
                  "* deserialiser flop inputs",
                  _fins(f"lp{name}", f"l{name}", f"o{name}", "vdd", "vdd", "pmos_lvt", 2),
                  _fins(f"ln{name}", f"l{name}", f"o{name}", "0", "0", "nmos_lvt", 2),
                  _fins(f"mp{name}", f"m{name}", f"ob{name}", "vdd", "vdd", "pmos_lvt", 2),
                  _fins(f"mn{name}", f"m{name}", f"ob{name}", "0", "0", "nmos_lvt", 2),
                  f".nodeset v(o{name})=0 v(ob{name})={{vdd}}"]
    saved = " ".join(f"v(o{name}) v(r{name})" for name in SLICER_RAMPS)
    # A 2 ps step moved the offsets by 3 uV, which is enough to end training on other codes at ff.
    lines += [f".tran 1p {stop:.4e}", ".control", "run", f"wrdata slicer.txt v(ck) {saved}", ".endc", ".end"]
    return "\n".join(lines)


def trip_point(time, clock, output, ramp, vdd, start=RAMP_START, spread=6):
    """Differential input at which the decisions on a rising ramp turn from zeros to ones.

    Each decision is read just before the next rising clock edge. Near the trip point the slicer
    can alternate for a few cycles, so we take the middle of the span from the first one to the
    last zero, which must be at most `spread` cycles long."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges > start]
    if len(edges) < 4:
        raise RuntimeError("slicer deck: too few clock edges")
    decided = np.interp(edges[1:] - 5e-12, time, output) > vdd / 2
    inputs = 2 * np.interp(edges[:-1], time, ramp)
    if decided[0] or not decided[-1]:
        raise RuntimeError("slicer deck: the ramp does not cross the trip point")
    first = int(np.argmax(decided))
    last = len(decided) - 1 - int(np.argmax(~decided[::-1]))
    if last - first > spread:
        raise RuntimeError(f"slicer deck: decisions alternate over {last - first + 1} cycles")
    return float((inputs[first - 1] + inputs[first] + inputs[last] + inputs[last + 1]) / 4)


def slicer_steps(corner, workdir, common_mode):
    """Threshold and trim steps referred to the summer (V a code) and the offsets at code 0.

    Returns dict(threshold_step, trim_step, data_offset, error_offset). A positive threshold code
    raises the error slicer's trip point and a positive trim code lowers the data slicer's."""
    run(slicer_deck(corner, common_mode), workdir, "slicer")
    columns = ["ck"] + [f"{kind}_{name}" for name in SLICER_RAMPS for kind in ("out", "ramp")]
    data = read_wrdata(workdir / "slicer.txt", columns)
    trips = {name: trip_point(data["time"], data["ck"], data[f"out_{name}"], data[f"ramp_{name}"], corner.vdd)
             for name in SLICER_RAMPS}
    return dict(threshold_step=(trips["threshold"] - trips["error"]) / THRESHOLD_CODE,
                trim_step=(trips["data"] - trips["trim"]) / TRIM_CODE,
                data_offset=trips["data"], error_offset=trips["error"])
