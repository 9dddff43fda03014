"""Host trace: our own RLGC model in scikit-rf and the matching SPICE ladder."""

import argparse
import functools

import numpy as np
import skrf
from scipy.optimize import brentq, nnls

from pufir.prbs import UI, pulse_pwl

# Trace
# The loss per metre is far above any board material, so that 14 dB comes in 49 mm and the
# ladder stays small. Only the loss, its split and the delay matter to the receiver.
IMPEDANCE = 50.0                 # each side, so 100 ohm differential
PERMITTIVITY = 4.0               # effective, at LOSS_FREQUENCY
LOSS_FREQUENCY = 8e9
LOSS_DB = 14.0                   # trace alone, at LOSS_FREQUENCY
RESISTANCE_DC = 40.0             # ohm/m
RESISTANCE_SKIN = 1600.0         # ohm/m at LOSS_FREQUENCY, grows as sqrt(f)
LOSS_TANGENT = 0.095             # at LOSS_FREQUENCY

# Branch poles of the skin and dielectric networks
SKIN_POLES = np.logspace(np.log10(3e7), np.log10(3e11), 6)
DIELECTRIC_POLES = np.logspace(np.log10(3e7), np.log10(3e11), 6)
DIELECTRIC_BAND = (1e7, 1e12)    # Djordjevic-Sarkar corners
FIT_BAND = (5e7, 4e10)

# Ladder
SECTIONS = 200
LOSS_EVERY = 4

C0 = 299792458.0


def _fit_grid():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)


def _complex_nnls(basis, target):
    weight = 1.0 / np.abs(target)
    matrix = basis * weight[:, None]
    values, _ = nnls(np.vstack([matrix.real, matrix.imag]),
                     np.concatenate([(target * weight).real, (target * weight).imag]))
    return values


@functools.lru_cache(maxsize=None)
def skin_branches():
    """Resistances (ohm/m) of the parallel R-L branches, one for each pole of SKIN_POLES.

    The sum of R*jw/(jw + wp) follows R_skin*(1+j)*sqrt(f/f0), which is the causal skin
    impedance, within about 2 % from 1 to 30 GHz."""
    frequency = _fit_grid()
    omega = 2j * np.pi * frequency
    target = RESISTANCE_SKIN * (1 + 1j) * np.sqrt(frequency / LOSS_FREQUENCY)
    basis = np.array([omega / (omega + 2 * np.pi * pole) for pole in SKIN_POLES]).T
    return tuple(_complex_nnls(basis, target))


def _djordjevic_sarkar(frequency, delta):
    low, high = (np.log10(2 * np.pi * corner) for corner in DIELECTRIC_BAND)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return delta / (high - low) * np.log10((10 ** high + 1j * omega) / (10 ** low + 1j * omega))


@functools.lru_cache(maxsize=None)
def dielectric_branches():
    """Permittivity steps of the series R-C branches, one for each pole of DIELECTRIC_POLES,
    and the high-frequency permittivity. The spread follows a Djordjevic-Sarkar permittivity
    scaled to LOSS_TANGENT and PERMITTIVITY at LOSS_FREQUENCY."""
    unit = _djordjevic_sarkar(LOSS_FREQUENCY, 1.0)
    delta = LOSS_TANGENT * PERMITTIVITY / -unit.imag
    infinity = PERMITTIVITY - delta * unit.real
    frequency = _fit_grid()
    target = _djordjevic_sarkar(frequency, delta)
    basis = np.array([1 / (1 + 1j * frequency / pole) for pole in DIELECTRIC_POLES]).T
    steps = _complex_nnls(basis, target)
    return tuple(steps), infinity


def _vacuum_capacitance():
    return 1 / (C0 * IMPEDANCE * np.sqrt(PERMITTIVITY))


def inductance():
    """Series inductance per metre outside the skin branches."""
    return IMPEDANCE * np.sqrt(PERMITTIVITY) / C0


def series_impedance(frequency):
    """Series impedance per metre."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    skin = sum(resistance * omega / (omega + 2 * np.pi * pole)
               for resistance, pole in zip(skin_branches(), SKIN_POLES))
    return RESISTANCE_DC + omega * inductance() + skin


def shunt_admittance(frequency):
    """Shunt admittance per metre, G ~ f through the dielectric branches."""
    frequency = np.asarray(frequency, dtype=float)
    steps, infinity = dielectric_branches()
    permittivity = infinity + sum(step / (1 + 1j * frequency / pole)
                                  for step, pole in zip(steps, DIELECTRIC_POLES))
    return 2j * np.pi * frequency * _vacuum_capacitance() * permittivity


def _frequency(frequency):
    if isinstance(frequency, skrf.Frequency):
        return frequency
    values = np.asarray(frequency, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("frequency grid must be positive, finite and non-empty")
    return skrf.Frequency.from_f(values, unit="Hz")


def line(frequency, length=None):
    """One 50 ohm side of the trace as a 2-port skrf.Network in a 50 ohm reference."""
    frequency = _frequency(frequency)
    length = trace_length() if length is None else length
    impedance = series_impedance(frequency.f)
    admittance = shunt_admittance(frequency.f)
    media = skrf.media.DefinedGammaZ0(frequency, z0_port=IMPEDANCE, z0=np.sqrt(impedance / admittance),
                                      gamma=np.sqrt(impedance * admittance))
    network = media.line(length, unit="m")
    network.name = "host_line"
    return network


def trace(frequency, length=None):
    """The differential trace as a 4-port (1 inp, 2 inn, 3 outp, 4 outn), two uncoupled lines."""
    side = line(frequency, length)
    s = np.zeros((len(side.f), 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s[:, near, near] = side.s[:, 0, 0]
        s[:, near, far] = side.s[:, 0, 1]
        s[:, far, near] = side.s[:, 1, 0]
        s[:, far, far] = side.s[:, 1, 1]
    return skrf.Network(frequency=side.frequency, s=s, z0=IMPEDANCE, name="host_trace")


def differential_s21(frequency, length=None):
    """Sdd21 of the trace in a 100 ohm differential reference."""
    network = trace(frequency, length)
    network.se2gmm(p=2)
    return network.s[:, 1, 0]


def insertion_loss_db(frequency, length=None):
    return -20 * np.log10(np.abs(differential_s21(np.atleast_1d(frequency), length)))


@functools.lru_cache(maxsize=None)
def trace_length():
    """Length (m) that gives LOSS_DB at LOSS_FREQUENCY."""
    def excess(length):
        return insertion_loss_db(LOSS_FREQUENCY, length)[0] - LOSS_DB
    return brentq(excess, 1e-3, 1.0, xtol=1e-9)


def flight_time(length=None):
    """Phase delay at LOSS_FREQUENCY."""
    length = trace_length() if length is None else length
    gamma = np.sqrt(series_impedance(LOSS_FREQUENCY) * shunt_admittance(LOSS_FREQUENCY))
    return gamma.imag * length / (2 * np.pi * LOSS_FREQUENCY)


# Time domain

def transfer(frequency, length=None):
    """Vout/Vsource (open circuit) with a 50 ohm source and 50 ohm load each side, so S21/2.

    A zero in the grid is taken at 1 kHz, where the line is plain resistance."""
    frequency = np.asarray(frequency, dtype=float)
    safe = np.where(frequency <= 0, 1e3, frequency)
    return line(safe, length).s[:, 1, 0] / 2


def link_transfer(frequency, tx_capacitance=150e-15, coupling=100e-9, rx_capacitance=150e-15,
                  rx_resistance=IMPEDANCE, source_resistance=IMPEDANCE, length=None):
    """Vpad/Vsource (open circuit) of one side of the bench link: source resistance, TX pad
    capacitance, AC coupling, the trace, and at the receiver pad capacitance and termination.

    The coupling capacitor is left out of the DC bin. Its corner (about 16 kHz with 100 nF) lies
    far below the first bin of any record we use, and PRBS7 is balanced within one bit."""
    frequency = np.asarray(frequency, dtype=float)
    safe = np.where(frequency <= 0, 1e3, frequency)
    omega = 2j * np.pi * safe
    one = np.ones_like(omega)
    zero = np.zeros_like(omega)

    def series(impedance):
        return np.moveaxis(np.array([[one, impedance * one], [zero, one]]), -1, 0)

    def shunt(admittance):
        return np.moveaxis(np.array([[one, zero], [admittance * one, one]]), -1, 0)

    blocking = np.where(frequency <= 0, 0.0, 1 / (omega * coupling)) if coupling else zero
    abcd = (series(source_resistance) @ shunt(omega * tx_capacitance) @ series(blocking)
            @ line(safe, length).a @ shunt(omega * rx_capacitance + 1 / rx_resistance))
    return 1 / abcd[:, 0, 0]


def waveform_response(step, source, length=None, transfer_function=None):
    """Output for a source waveform on a uniform grid of `step` seconds, through
    `transfer_function(frequency)` (default: the terminated trace, `transfer`).

    The source must start and end at its baseline, because the FFT wraps it round. Pad it
    with zeros well past the line's tail (a few ns) before calling."""
    source = np.asarray(source, dtype=float)
    if source.ndim != 1 or len(source) < 16 or not np.all(np.isfinite(source)):
        raise ValueError("source waveform must be a finite 1-D array of at least 16 samples")
    if step <= 0:
        raise ValueError("time step must be positive")
    count = len(source)
    frequency = np.fft.rfftfreq(count, step)
    response = transfer(frequency, length) if transfer_function is None else transfer_function(frequency)
    return np.fft.irfft(np.fft.rfft(source) * response, count)


def pwl_samples(points, step, span):
    """Samples a PWL list of (time, value) on a uniform grid from 0 to span."""
    points = np.asarray(points, dtype=float)
    time = np.arange(int(round(span / step))) * step
    return time, np.interp(time, points[:, 0], points[:, 1], left=points[0, 1], right=points[-1, 1])


def pulse_response(amplitude=1.0, edge=20e-12, ui=UI, start=100e-12, step=0.25e-12, span=8e-9, length=None,
                   transfer_function=None):
    """Differential output for one pulse of `amplitude` (open circuit, differential) lasting one UI.

    Returns (time, voltage). The edges are linear over `edge` (0-100 %) and centred on `start`
    and `start` + ui. The default path is the trace between 50 ohm terminations, and
    `transfer_function` (for example a partial of link_transfer) replaces it."""
    time, source = pwl_samples(pulse_pwl(amplitude, edge=edge, ui=ui, start=start), step, span)
    return time, waveform_response(step, source, length, transfer_function)


def step_response(amplitude=1.0, edge=20e-12, start=100e-12, step=0.5e-12, span=16e-9, length=None):
    """Output for a step whose 50 % point is at `start`, as a sum of one-UI pulse responses.

    A held step would need a far longer FFT record, because the line's tail creeps for tens of
    nanoseconds. Adjacent pulses with centred linear edges add up to the step exactly."""
    time, pulse = pulse_response(amplitude, edge=edge, start=start, step=step, span=span, length=length)
    shift = int(round(UI / step))
    if abs(shift * step - UI) > 1e-6 * UI:
        raise ValueError("time step must divide the UI")
    output = np.zeros_like(pulse)
    for first in range(0, len(pulse), shift):
        output[first:] += pulse[:len(pulse) - first]
    return time, output


def crossing_time(time, voltage, fraction=0.5, final=None):
    """First time the waveform crosses `fraction` of its final value, interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if len(time) != len(voltage) or len(time) < 2 or not np.all(np.isfinite(voltage)):
        raise ValueError("time and voltage must be finite arrays of one length")
    final = voltage[-1] if final is None else final
    level = fraction * final
    above = np.nonzero(np.sign(final) * (voltage - level) >= 0)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError("waveform never crosses the level from below")
    index = above[0]
    t0, t1, v0, v1 = time[index - 1], time[index], voltage[index - 1], voltage[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@functools.lru_cache(maxsize=None)
def delay(edge=20e-12):
    """Absolute delay of the terminated trace: 50 % crossing of the output step, less that of the
    source. The output is taken against its DC value, because the skin tail creeps for nanoseconds."""
    start = 100e-12
    time, output = step_response(edge=edge, start=start)
    return crossing_time(time, output, 0.5, transfer([0.0])[0].real) - start


# SPICE ladder

def _layout(sections, loss_every):
    """Scale of every series arm (inductance, loss) and of every shunt node's dielectric branches.

    The arms at the two ends are half arms. With loss_every k > 1 the skin and dielectric
    branches of k sections are lumped into one arm and one node, which cuts the node count
    about threefold for k = 4 while the L-C ladder keeps its section length."""
    if sections < 1 or loss_every < 1 or sections % loss_every:
        raise ValueError("sections must be a positive multiple of loss_every")
    inductance_scale = [0.5] + [1.0] * (sections - 1) + [0.5]
    if loss_every == 1:
        return list(zip(inductance_scale, inductance_scale)), [1.0] * sections
    loss = [float(loss_every) if index % loss_every == loss_every // 2 else 0.0 for index in range(sections + 1)]
    loss[-1] = 0.0
    dielectric = [float(loss_every) if index % loss_every == (loss_every - 1) // 2 else 0.0
                  for index in range(sections)]
    return list(zip(inductance_scale, loss)), dielectric


def _values(sections):
    piece = trace_length() / sections
    steps, infinity = dielectric_branches()
    vacuum = _vacuum_capacitance()
    skin = [(resistance * piece, resistance * piece / (2 * np.pi * pole))
            for resistance, pole in zip(skin_branches(), SKIN_POLES) if resistance > 0]
    dielectric = [(1 / (2 * np.pi * pole * vacuum * step * piece), vacuum * step * piece)
                  for step, pole in zip(steps, DIELECTRIC_POLES) if step > 0]
    return dict(inductance=inductance() * piece, resistance=RESISTANCE_DC * piece,
                capacitance=vacuum * infinity * piece, skin=skin, dielectric=dielectric)


def ladder_network(frequency, sections=SECTIONS, loss_every=LOSS_EVERY):
    """The lumped ladder's own S-parameters (50 ohm), to check the section count without SPICE."""
    frequency = _frequency(frequency)
    values = _values(sections)
    arms, nodes = _layout(sections, loss_every)
    omega = 2j * np.pi * frequency.f
    loss = values["resistance"] + sum(resistance * omega * inductor / (resistance + omega * inductor)
                                      for resistance, inductor in values["skin"])
    branches = sum(omega * capacitor / (1 + omega * resistance * capacitor)
                   for resistance, capacitor in values["dielectric"])
    one = np.ones_like(omega)
    zero = np.zeros_like(omega)

    def series(scales):
        impedance = scales[0] * omega * values["inductance"] + scales[1] * loss
        return np.moveaxis(np.array([[one, impedance], [zero, one]]), -1, 0)

    def shunt(scale):
        admittance = omega * values["capacitance"] + scale * branches
        return np.moveaxis(np.array([[one, zero], [admittance, one]]), -1, 0)

    abcd = series(arms[0])
    for index in range(sections):
        abcd = abcd @ shunt(nodes[index]) @ series(arms[index + 1])
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, IMPEDANCE), z0=IMPEDANCE, name="ladder")


def ladder_text(sections=SECTIONS, loss_every=LOSS_EVERY):
    """SPICE subcircuits host_line (one side) and host_trace (two uncoupled sides).

    Each section is a shunt C between series arms of L. The loss sits in arms of R with the
    parallel R-L skin branches, and in series R-C dielectric branches from the nodes to ground."""
    values = _values(sections)
    arms, nodes = _layout(sections, loss_every)
    lines = [f"* host trace, {trace_length() * 1e3:.3f} mm in {sections} sections, "
             f"{LOSS_DB:.1f} dB at {LOSS_FREQUENCY / 1e9:g} GHz",
             ".subckt host_line in out"]

    def arm(name, left, right, scales):
        if scales[1] == 0:
            return [f"L{name} {left} {right} {values['inductance'] * scales[0]:.6e}"]
        inner = [f"{name}_{k}" for k in range(len(values["skin"]) + 1)]
        chain = [left] + inner + [right]
        text = [f"L{name} {chain[0]} {chain[1]} {values['inductance'] * scales[0]:.6e}",
                f"R{name} {chain[1]} {chain[2]} {values['resistance'] * scales[1]:.6e}"]
        for k, (resistance, inductor) in enumerate(values["skin"]):
            text.append(f"R{name}_s{k} {chain[k + 2]} {chain[k + 3]} {resistance * scales[1]:.6e}")
            text.append(f"L{name}_s{k} {chain[k + 2]} {chain[k + 3]} {inductor * scales[1]:.6e}")
        return text

    node = [f"n{index}" for index in range(sections)] + ["out"]
    lines += arm("a0", "in", node[0], arms[0])
    for index in range(sections):
        lines.append(f"C{index} {node[index]} 0 {values['capacitance']:.6e}")
        if nodes[index]:
            for k, (resistance, capacitor) in enumerate(values["dielectric"]):
                lines.append(f"R{index}_d{k} {node[index]} d{index}_{k} {resistance / nodes[index]:.6e}")
                lines.append(f"C{index}_d{k} d{index}_{k} 0 {capacitor * nodes[index]:.6e}")
        lines += arm(f"a{index + 1}", node[index], node[index + 1], arms[index + 1])
    lines.append(".ends host_line")
    lines += [".subckt host_trace inp inn outp outn",
              "Xp inp outp host_line", "Xn inn outn host_line", ".ends host_trace"]
    return "\n".join(lines) + "\n"


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 24e9, 400)
    loss = insertion_loss_db(frequency)
    ladder = -20 * np.log10(np.abs(ladder_network(frequency).s[:, 1, 0]))
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(frequency / 1e9, -loss, label="RLGC model (scikit-rf)")
    axis.plot(frequency / 1e9, -ladder, "--", label=f"SPICE ladder, {SECTIONS} sections")
    axis.axvline(LOSS_FREQUENCY / 1e9, color="grey", lw=0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("Sdd21 (dB)")
    axis.set_title(f"host trace, {trace_length() * 1e3:.1f} mm, {LOSS_DB:.1f} dB at 8 GHz")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="host trace model")
    parser.add_argument("--plot", help="write the loss plot (doc/channel.png is made this way)")
    parser.add_argument("--spice", help="write the ladder subcircuits to this file")
    arguments = parser.parse_args()
    if arguments.plot:
        plot(arguments.plot)
    if arguments.spice:
        with open(arguments.spice, "w") as handle:
            handle.write(ladder_text())
    print(f"length = {trace_length() * 1e3:.4f}")
    print(f"loss_8g = {insertion_loss_db(LOSS_FREQUENCY)[0]:.4f}")
    print(f"delay = {delay() * 1e12:.3f}")


if __name__ == "__main__":
    main()
