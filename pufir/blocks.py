"""Block decks at the corner: tap path pulse responses, weight code transfers and the clock path delay."""

import numpy as np

from pufir import channel, deck, prbs
from pufir.waveform import crossings
from pufir.spice import ROOT, read_wrdata, run

SLICER_LOAD = "\n".join(
    f"Xs{index} sump sumn thp thn ckoff s{index}p s{index}n t6 t0 t0 t0 t0 t0 t0 vdd 0 slicer"
    for index in range(4))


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
        lines.append(f"Xt{tap} in{tap}p in{tap}n w{tap}p w{tap}n sump sumn nb_tap vdd 0 ffe_tap")
    trims = " ".join(f"c_st{bit}" for bit in range(6, -1, -1))
    lines.append(f"Xload sump sumn pb_sum {trims} vdd 0 ffe_load")
    if not slicers:
        return "\n".join(lines)
    lines += [
        "* slicer inputs as the summer's load, clock held low",
        "Vckoff ckoff 0 0",
        "Vt6 t6 0 {vdd}",
        "Vt0 t0 0 0",
        "Xthr c_ths c_thb5 c_thb4 c_thb3 c_thb2 c_thb1 c_thb0 thp thn vdd 0 thr_dac",
        SLICER_LOAD,
    ]
    return "\n".join(lines)


def pulse_deck(corner, tap, settle, span, step=2e-12):
    """One tap at full scale, the others at zero, and one transmitted bit of +A on a quiet line."""
    weights = [0] * deck.TAPS
    weights[tap] = deck.WEIGHT_FULL_SCALE
    codes = deck.Codes(delay_trim=corner.delay_trim, weights=weights)
    amplitude = corner["tx_vppd"] / 2
    points = prbs.pulse_pwl(amplitude, corner["tx_edge"], deck.UI, settle)
    stop = settle + span
    return "\n".join([
        f"* pulse response of tap {tap}",
        header(corner),
        channel.ladder_text(),
        deck.supplies(),
        deck.transmitter(points),
        front_end(codes),
        # small signals only, so the step is left to the truncation error up to 2 ps
        f".tran {step} {stop:.6e} 0 {step}",
        ".control",
        "run",
        f"wrdata pulse{tap}.txt v(sump)-v(sumn) v(in{tap}p)-v(in{tap}n) v(padp)-v(padn)",
        ".endc",
        ".end",
    ])


def pulse_responses(corner, workdir, settle=0.15e-9):
    """Summer pulse response of each tap at full scale, on a grid of 0.5 ps from the bit's start."""
    span = channel.delay() + 1.5e-9
    responses = []
    for tap in range(deck.TAPS):
        run(pulse_deck(corner, tap, settle, span), workdir, f"pulse{tap}")
        data = read_wrdata(workdir / f"pulse{tap}.txt", ["sum", "line", "pad"])
        grid = np.arange(settle, settle + span - 0.2e-9, 0.5e-12)
        baseline = np.interp(settle * 0.9, data["time"], data["sum"])
        responses.append(np.interp(grid, data["time"], data["sum"]) - baseline)
    return np.arange(len(responses[0])) * 0.5e-12, np.array(responses)


def transfer_deck(corner, tap, amplitudes):
    """DC transfer of one tap at every signed code, into the summer with the other taps at zero."""
    # the pads float at vtt, as behind the board's coupling capacitors
    lines = [f"* weight transfer of tap {tap}", header(corner), deck.supplies()]
    codes = deck.Codes(delay_trim=corner.delay_trim, weights=[0] * deck.TAPS)
    text = front_end(codes, slicers=False)
    # drive the tap around the common mode of its own line node, which stays loaded by nothing else
    text = text.replace(f"Xt{tap} in{tap}p in{tap}n", f"Xt{tap} drvp drvn")
    lines.append(text)
    lines += [f"Ecm cm 0 vol='(v(in{tap}p)+v(in{tap}n))/2'",
              "Evp drvp cm vin 0 0.5", "Evn drvn cm vin 0 -0.5", "Vin vin 0 0"]
    low, high = min(amplitudes), max(amplitudes)
    increment = (high - low) / (len(amplitudes) - 1)
    control = [".control"]
    for weight in range(-deck.WEIGHT_FULL_SCALE, deck.WEIGHT_FULL_SCALE + 1):
        levels = deck.Codes(weights=[weight if index == tap else 0 for index in range(deck.TAPS)]).pins()
        for bit in range(4, -1, -1):
            control.append(f"alter Vc_w{tap}b{bit} = {levels[f'w{tap}b{bit}'] * corner.vdd}")
        control.append(f"alter Vc_w{tap}s = {levels[f'w{tap}s'] * corner.vdd}")
        control.append(f"dc Vin {low:.4f} {high:.4f} {increment:.4f}")
        control.append(f"wrdata transfer{tap}_{weight + deck.WEIGHT_FULL_SCALE}.txt v(sump) v(sumn)")
    control += [".endc", ".end"]
    return "\n".join(lines + control)


def weight_transfer(corner, workdir, tap=1, amplitudes=(-0.05, -0.025, 0.0, 0.025, 0.05)):
    """Each signed code's gain at +-50 mV, relative to full scale, and the linearity at two amplitudes."""
    for path in workdir.glob(f"transfer{tap}_*.txt"):
        path.unlink()
    run(transfer_deck(corner, tap, amplitudes), workdir, f"transfer{tap}")
    table = {}
    for weight in range(-deck.WEIGHT_FULL_SCALE, deck.WEIGHT_FULL_SCALE + 1):
        path = workdir / f"transfer{tap}_{weight + deck.WEIGHT_FULL_SCALE}.txt"
        data = read_wrdata(path, ["sump", "sumn"])
        if len(data["time"]) != len(amplitudes):
            raise RuntimeError(f"{path}: {len(data['time'])} points for {len(amplitudes)} amplitudes")
        table[weight] = (data["time"], data["sump"] - data["sumn"])
    full = table[deck.WEIGHT_FULL_SCALE]
    full_swing = full[1][-1] - full[1][0]
    gains = {weight: (out[-1] - out[0]) / full_swing for weight, (_, out) in table.items()}
    return gains, table


def clock_deck(corner, stop=1.5e-9):
    codes = deck.Codes(delay_trim=corner.delay_trim)
    return "\n".join([
        "* clock path delay",
        header(corner),
        deck.supplies(),
        "Cpadp padp 0 {pad_cap*cscale}",
        "Cpadn padn 0 {pad_cap*cscale}",
        deck.bench_clock(0.2e-9, stop),
        deck.slice_instance(codes),
        deck.clock_start(),
        f".tran 0.5p {stop:.6e} 0 1p",
        ".control",
        "run",
        "wrdata clock.txt v(ckp)-v(ckn) v(xrx.ck0) v(xrx.ck180)",
        ".endc",
        ".end",
    ])


def clock_delay(corner, workdir):
    """t_ck: from the bench clock's rising crossing to ck0 rising through vdd/2, after 1 ns of settling."""
    stop = 1.5e-9
    run(clock_deck(corner, stop), workdir, "clock")
    data = read_wrdata(workdir / "clock.txt", ["bench", "ck0", "ck180"])
    bench = crossings(data["time"], data["bench"], 0.0, rising=True)
    ck0 = crossings(data["time"], data["ck0"], corner.vdd / 2, rising=True)
    bench = bench[bench > 0.8e-9]
    if len(bench) == 0 or len(ck0) == 0:
        raise RuntimeError("clock deck: no clock edges")
    later = ck0[ck0 > bench[0]]
    if len(later) == 0:
        raise RuntimeError("clock deck: ck0 never rises after the bench clock")
    return float(later[0] - bench[0])
