"""Both deserialisers behind their slicers at 8 GHz: bit errors with the wire loads as specified and
doubled and with clock duty error, and the window of skew between the halves: python3 -m pufir.des_bench."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

from pufir import junctions, spice
from pufir.des_timing import nibble_delays
from pufir.waveform import crossings

PERIOD = 125e-12
NIBBLE = 4 * PERIOD
INPUT = 2e-3
COMMON_MODE = 0.53
# Each input moves 55 to 70 ps before its slicer's clock edge, well clear of its last decision and of
# the next one at every skew that the window search tries.
CHANGE_BEFORE = 70e-12
EDGE = 15e-12
# The clocks start 100 ps in, so the trailing half can run up to 100 ps early.
CLOCK_START = 100e-12
# The first nibble of real decisions reaches the ports at the ck2g rise near 1.3 ns at every corner,
# after one rise at 0.8 ns that carries the registers' start state. Two nibbles are compared, so a
# run stops at 1.9 ns.
START = 0.9e-9
NIBBLES = 2
MAX_STEP = "3p"
DUTY_ERRORS = (2.5e-12, -2.5e-12)
LOADS = {"nominal": 1.0, "doubled": 2.0}
# A duty error moves each half's shift edge 2.5 ps against its slicer's decisions. The doubled loads
# delay the shift clock most, so the duty cases run there alone.
DUTY_LOAD = "doubled"
# corners whose decks skip gmin stepping
SOURCE_STEPPING_CORNERS = ("ff",)
# skew search
# Each case costs about 30 CPU-seconds, so the window is searched with the loads doubled alone,
# where ck2g reaches the trailing half latest. The low edge binds at ss, between -12 and -6 ps, so
# it is stepped from -12 ps to -24 ps and its bracket halved to 8 ps. The high edge lies past
# +72 ps at ss and between +56 and +72 ps at tt, so it is tried at +40 and +72 ps and its bracket
# halved to 16 ps.
WINDOW_LOAD = "doubled"
SKEW_FIRST = (12e-12, 40e-12)
SKEW_STEP = (12e-12, 32e-12)
SKEW_RESOLUTION = (8e-12, 16e-12)
SKEW_REACH = (24e-12, 72e-12)
PORTS = [f"{register}{half}{bit}" for register in "qr" for half in "ab" for bit in range(4)]
STREAMS = {"da": "qa", "db": "qb", "ea": "ra", "eb": "rb"}
COLUMNS = ["ck2g"] + PORTS + ["ck0", "ck180"]
DRIVER = {"pre": 6, "out": 12}
# Each stream sends its nibble and then its complement, so every port changes between the two
# nibbles compared. In each half's two streams every pair of neighbouring bits differs somewhere, so
# a register that takes its neighbour's bit shows on each half, and no stream repeats or inverts
# another.
NIBBLE_BITS = {"da": (0, 0, 1, 0), "db": (0, 1, 1, 0), "ea": (1, 0, 1, 1), "eb": (1, 0, 1, 0)}
SENT_NIBBLES = 4


def sent_streams():
    """The four slicers' bit streams, oldest first."""
    streams = {}
    for name, bits in NIBBLE_BITS.items():
        stream = []
        for index in range(SENT_NIBBLES):
            stream += [bit ^ (index % 2) for bit in bits]
        streams[name] = stream
    return streams


# deck

def edges(half, duty, skew):
    """Time of the first rising edge of the half's clock at its source. ck180 is the inverse of ck0,
    so a duty error moves its rising edge, and skew moves the whole trailing half."""
    if half == "a":
        return CLOCK_START
    return CLOCK_START + PERIOD / 2 + duty + skew


def pwl(name, bits, first_edge, sign):
    def level(bit):
        return f"{{{COMMON_MODE}{'+' if (bit == 1) == (sign > 0) else '-'}{INPUT / 2:g}}}"
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            when = first_edge + index * PERIOD - CHANGE_BEFORE
            points += [(when, bits[index - 1]), (when + EDGE, bits[index])]
    body = " ".join(f"{when * 1e12:.2f}p {level(bit)}" for when, bit in points)
    return f"V{name} {name} 0 PWL({body})"


def driver(source, out, fins):
    """Two inverters from an ideal source, the clock receiver's predriver and driver."""
    middle = f"{out}_pre"
    lines = []
    for name, (node_in, node_out, size) in {"pre": (source, middle, fins["pre"]),
                                            "out": (middle, out, fins["out"])}.items():
        text = junctions.junction_text(size)
        lines += [f"Nn{name}_{out} {node_out} {node_in} 0 0 nmos_lvt l=20n nfin={size} {text}",
                  f"Np{name}_{out} {node_out} {node_in} vclk vclk pmos_lvt l=20n nfin={size} {text}"]
    return lines


def case_cwire(header_cwire, load):
    """A case's wire load: the header's for the nominal case, and for the doubled case twice the
    specification's, so that a run whose header already doubles it (make wire-loads) does not
    double it again."""
    if load not in LOADS:
        raise ValueError(f"no load case {load}")
    if not header_cwire > 0:
        raise ValueError(f"the header's cwire must be positive, not {header_cwire}")
    if load == "nominal":
        return header_cwire
    return max(header_cwire, LOADS[load] * spice.BENCH_PARAMS["cwire"])


def case_header(header_text, cwire):
    """The corner's header with cwire set to the case's value."""
    pattern = re.compile(r"^\.param\s+cwire\s*=\s*\S+\s*$", re.M)
    if len(pattern.findall(header_text)) != 1:
        raise ValueError("the header does not set cwire exactly once")
    return pattern.sub(f".param cwire={cwire:.6g}", header_text)


def deck(header, netlist, duty=0.0, skew=0.0, cell="des_1to4", extra="", source_stepping=False):
    """The two halves behind four slicers, each half's clock from an ideal source through a CMOS
    driver. The trailing half's clock and inputs are moved by skew."""
    streams = sent_streams()
    width = PERIOD / 2 + duty - EDGE
    lines = [
        "* deserialiser pair",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        extra,
        "* The default solver fails every operating-point method at ff, and KLU finds the point.",
        ".options klu",
        *(["* Both gmin methods fail at ff after 33 CPU-seconds, and source stepping finds the point.",
            ".option gminsteps=0"] if source_stepping else []),
        ".option rshunt=1e9",
        "",
        "* supplies, the deserialisers on their own for power",
        "Vclk vclk 0 {vdd}", "Vdes vdes 0 {vdd}", "Vsl vsl 0 {vdd}", "Vlow low 0 0",
        "",
        "* 8 GHz phases",
        f"Vs0 s0 0 PULSE(0 {{vdd}} {edges('a', duty, skew) - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
        f"{width:.4e} {PERIOD:.4e})",
        f"Vs180 s180 0 PULSE({{vdd}} 0 {edges('a', duty, skew) + skew - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} "
        f"{width:.4e} {PERIOD:.4e})",
    ]
    lines += driver("s0", "ck0", DRIVER) + driver("s180", "ck180", DRIVER)
    lines += ["", "* summer stand-in, one input pair a slicer, +-1 mV a side behind 1 k"]
    for name, bits in streams.items():
        first = edges(name[1], duty, skew)
        lines += [pwl(f"s{name}p", bits, first, +1), pwl(f"s{name}n", bits, first, -1),
                  f"R{name}p s{name}p i{name}p {{1k*rscale}}", f"R{name}n s{name}n i{name}n {{1k*rscale}}"]
    phase = {"a": "ck0", "b": "ck180"}
    lines += ["", "* slicers, threshold from a DAC at code 0 as in the slice",
              "Xthz vsl low low low low low low thz thz vsl 0 thr_dac"]
    for name in streams:
        lines.append(f"Xsl{name} i{name}p i{name}n thz thz {phase[name[1]]} {name} {name}b "
                     "low low low low low low low low vsl 0 slicer")
    lines += ["* The output latches start held, because without them the operating point fails at tt.",
              ".ic " + " ".join(f"v({name})=0 v({name}b)={{vdd}}" for name in streams), "",
              f"Xdes0 da ea ck0 qa3 qa2 qa1 qa0 ra3 ra2 ra1 ra0 ck2g vdes vdes 0 {cell}",
              f"Xdes1 db eb ck180 qb3 qb2 qb1 qb0 rb3 rb2 rb1 rb0 ck2g low vdes 0 {cell}", "",
              "* logic inputs"]
    lines += [f"C{port} {port} 0 1f" for port in PORTS] + ["Cck2g ck2g 0 2f", ""]
    stop = START + NIBBLES * NIBBLE
    lines += [".control",
              f"tran 1p {stop * 1e9:.3f}n 0 {MAX_STEP}",
              f"meas tran ides avg i(vdes) from={START * 1e9:.3f}n to={stop * 1e9:.3f}n",
              "wrdata des_waves.txt " + " ".join(f"v({name})" for name in COLUMNS),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# measurement

def levels(time, wave, instants, vdd):
    """1 or 0 at each instant, or -1 where the wave sits between 30 % and 70 % of vdd."""
    values = np.interp(instants, time, wave)
    out = (values > vdd / 2).astype(int)
    out[(values > 0.3 * vdd) & (values < 0.7 * vdd)] = -1
    return out


def received(time, waves, vdd, start=START, nibbles=NIBBLES):
    """Each stream's bits at the first `nibbles` rising edges of ck2g after start, oldest at port 0,
    and how many of those ck2g periods are not two nibbles' worth of clock cycles."""
    rises = crossings(time, waves["ck2g"], vdd / 2, rising=True)
    rises = rises[rises > start]
    if len(rises) < nibbles:
        raise ValueError(f"ck2g rises {len(rises)} times after {start * 1e9:.2f} ns, {nibbles} needed")
    rises = rises[:nibbles]
    misplaced = int(np.sum(np.abs(np.diff(rises) - NIBBLE) > 0.1 * NIBBLE))
    bits = {}
    for stream, port in STREAMS.items():
        sampled = np.array([levels(time, waves[f"{port}{bit}"], rises, vdd) for bit in range(4)])
        bits[stream] = sampled.T.reshape(-1)
    return bits, misplaced


def count_errors(received_bits, sent, misplaced=0):
    """Bit errors at the one latency that fits every stream, as (errors, bits compared, latency).

    A mid-rail sample counts as an error, and each misplaced ck2g period as a whole nibble of
    errors on every stream."""
    lengths = {len(bits) for bits in received_bits.values()}
    if len(lengths) != 1 or set(received_bits) != set(sent):
        raise ValueError("the received streams differ in length or in names from the sent ones")
    count = lengths.pop()
    length = min(len(bits) for bits in sent.values())
    if count == 0 or count > length:
        raise ValueError(f"{count} received bits a stream against {length} sent")
    best = None
    for lag in range(length - count + 1):
        errors = sum(int(np.sum(np.asarray(received_bits[name]) != np.asarray(sent[name][lag:lag + count])))
                     for name in sent)
        if best is None or errors < best[0]:
            best = (errors, lag)
    compared = count * len(sent)
    errors = min(compared, best[0] + misplaced * 4 * len(sent))
    return errors, compared, best[1]


def passing_window(passes, first=SKEW_FIRST, step=SKEW_STEP, resolution=SKEW_RESOLUTION, reach=SKEW_REACH,
                   known=None):
    """The edges (low, high) of the range of skew around 0 over which passes(skew) holds, with the
    skews tried, {skew: passed}.

    first, step, resolution and reach are (low, high) magnitudes. Each edge is tried at its first
    skew, stepped outward to its reach while it passes, or halved toward 0 if the first skew fails,
    and the last bracket is halved down to the resolution. An edge that passes at its reach is given
    as the reach. A failure at 0 gives no window. known holds results already simulated."""
    tried = dict(known or {})

    def check(skew):
        if skew not in tried:
            tried[skew] = bool(passes(skew))
        return tried[skew]

    if not check(0.0):
        return None, tried
    found = []
    for sign, start, stride, finest, limit in zip((-1, 1), first, step, resolution, reach):
        inside, outside = 0.0, sign * min(start, limit)
        while outside is not None and check(outside):
            inside = outside
            outside = None if abs(inside) >= limit else sign * min(abs(inside) + stride, limit)
        while outside is not None and abs(outside - inside) > finest * (1 + 1e-6):
            middle = (inside + outside) / 2
            if check(middle):
                inside = middle
            else:
                outside = middle
        found.append(inside)
    return tuple(found), tried


# runs

def simulate(text, workdir, name, vdd):
    spice.run(text, workdir, name)
    waves = workdir / f"{name}.txt"
    (workdir / "des_waves.txt").rename(waves)
    data = spice.read_wrdata(waves, COLUMNS)
    time = data.pop("time")
    return time, data


def duty_percent(time, ck0, vdd, start=START):
    rises = crossings(time, ck0, vdd / 2, rising=True)
    falls = crossings(time, ck0, vdd / 2, rising=False)
    rises = rises[rises > start]
    if len(rises) < 2:
        raise ValueError("ck0 has fewer than two rising edges after the start")
    fall = falls[falls > rises[0]][0]
    return 100 * (fall - rises[0]) / (rises[1] - rises[0])


def case_name(load, duty=0.0, skew=0.0):
    """nominal_zero, doubled_duty_p2p5, doubled_skew_m40 and so on."""
    if duty:
        text = f"duty_{duty * 1e12:+.1f}"
    elif skew:
        text = f"skew_{skew * 1e12:+.0f}"
    else:
        text = "zero"
    return f"{load}_" + text.replace("+", "p").replace("-", "m").replace(".", "p")


def main():
    corner = spice.corner_from_env()
    workdir = spice.work_dir("des")
    vdd = corner.vdd
    sent = sent_streams()
    header_text = corner.header.read_text()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    headers = {}
    for load in LOADS:
        headers[load] = workdir / f"header_{load}.spice"
        headers[load].write_text(case_header(header_text, case_cwire(corner["cwire"], load)))

    def run_case(name, load, duty=0.0, skew=0.0, netlist=None, cell="des_1to4", extra=""):
        text = deck(headers[load], netlist or corner.netlist, duty, skew, cell, extra,
                    source_stepping=corner.name in SOURCE_STEPPING_CORNERS)
        time, waves = simulate(text, workdir, name, vdd)
        bits, misplaced = received(time, waves, vdd)
        errors, compared, lag = count_errors(bits, sent, misplaced)
        return errors, compared, lag, time, waves

    total_errors = total_bits = cases = 0
    lines = []

    # The skew cases count toward the window alone, because its edges are found by failing runs.
    def record(label, load, duty=0.0, skew=0.0):
        nonlocal total_errors, total_bits, cases
        errors, compared, lag, time, waves = run_case(label, load, duty, skew)
        if not skew:
            total_errors += errors
            total_bits += compared
            cases += 1
        duty_measured = duty_percent(time, waves["ck0"], vdd)
        lines.append(f"{label}: {errors} errors in {compared} bits from bit {lag}, ck0 duty {duty_measured:.2f} %")
        print(f"errors_{label} = {errors}")
        return errors, time, waves

    at_zero = {}
    for load in LOADS:
        errors, time, waves = record(case_name(load), load)
        at_zero[load] = errors == 0
        if load == "nominal":
            delays = nibble_delays(time, waves["ck2g"], {port: waves[port] for port in PORTS}, vdd, start=START)
            print(f"nibble_delay_min_ps = {delays.min() * 1e12:.2f}")
            print(f"nibble_delay_max_ps = {delays.max() * 1e12:.2f}")
    for duty in DUTY_ERRORS:
        record(case_name(DUTY_LOAD, duty=duty), DUTY_LOAD, duty=duty)

    def passes(skew):
        return record(case_name(WINDOW_LOAD, skew=skew), WINDOW_LOAD, skew=skew)[0] == 0

    edges_found, tried = passing_window(passes, known={0.0: at_zero[WINDOW_LOAD]})
    trace = ", ".join(f"{skew * 1e12:+.0f} ps {'pass' if ok else 'fail'}" for skew, ok in sorted(tried.items()))
    lines.append(f"{WINDOW_LOAD} skew of the trailing half: {trace}")
    if edges_found is None:
        window = 0.0
        lines.append(f"{WINDOW_LOAD}: fails at zero skew, no window")
    else:
        low, high = edges_found
        window = high - low
        print(f"window_low_ps = {low * 1e12:.1f}")
        print(f"window_high_ps = {high * 1e12:.1f}")

    for line in lines:
        print(line, file=sys.stderr)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"des at {corner.name}: {seconds:.1f} CPU seconds", file=sys.stderr)
    print(f"des_errors = {total_errors}")
    print(f"des_bits = {total_bits}")
    print(f"des_cases = {cases}")
    print(f"des_window_ps = {window * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError, KeyError, OSError) as error:
        print(f"des: {error}", file=sys.stderr)
        sys.exit(1)
