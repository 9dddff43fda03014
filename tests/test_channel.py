import numpy as np
import pytest

from pufir import channel, prbs, spice


def test_loss_at_8ghz():
    assert channel.insertion_loss_db(8e9)[0] == pytest.approx(14.0, abs=0.1)
    ladder = -20 * np.log10(abs(channel.ladder_network([8e9]).s[0, 1, 0]))
    assert ladder == pytest.approx(14.0, abs=0.1)


def test_loss_grows_with_frequency():
    loss = channel.insertion_loss_db([1e9, 4e9, 8e9, 16e9])
    assert np.all(np.diff(loss) > 0)
    assert 2 < loss[0] < 5


def test_skin_follows_root_f():
    frequency = np.array([2e9, 8e9])
    skin = channel.series_impedance(frequency).real - channel.RESISTANCE_DC
    assert skin[1] == pytest.approx(channel.RESISTANCE_SKIN, rel=0.03)
    assert skin[1] / skin[0] == pytest.approx(2.0, rel=0.05)


def test_dielectric_conductance_follows_f():
    frequency = np.array([1e9, 2e9, 4e9, 8e9, 16e9, 20e9])
    admittance = channel.shunt_admittance(frequency)
    assert admittance.real[3] / admittance.imag[3] == pytest.approx(channel.LOSS_TANGENT, rel=0.03)
    per_hertz = admittance.real / frequency
    assert np.all(np.abs(per_hertz / per_hertz[3] - 1) < 0.06)


def test_loss_split_between_skin_and_dielectric():
    frequency = 8e9
    length = channel.trace_length()
    impedance = channel.series_impedance(frequency)
    admittance = channel.shunt_admittance(frequency)
    skin = (impedance.real - channel.RESISTANCE_DC) / (2 * channel.IMPEDANCE)
    dielectric = admittance.real * channel.IMPEDANCE / 2
    share = skin / (skin + dielectric)
    assert 0.4 < share < 0.6
    assert 8.686 * (skin + dielectric) * length == pytest.approx(14.0, abs=1.0)


def test_differential_matches_single_side():
    frequency = [1e9, 8e9]
    assert np.allclose(channel.differential_s21(frequency), channel.line(frequency).s[:, 1, 0])


def test_dc_transfer_is_divider():
    expected = 0.5 * 2 * channel.IMPEDANCE / (2 * channel.IMPEDANCE + channel.RESISTANCE_DC * channel.trace_length())
    assert abs(channel.transfer([0.0])[0]) == pytest.approx(expected, rel=1e-3)


def test_bad_frequency_raises():
    with pytest.raises(ValueError):
        channel.line([])
    with pytest.raises(ValueError):
        channel.line([1e9, np.nan])
    with pytest.raises(ValueError):
        channel.line([-1e9])


def test_crossing_time_known_ramp():
    time = np.linspace(0, 100e-12, 101)
    voltage = np.clip((time - 20e-12) / 40e-12, 0, 1)
    assert channel.crossing_time(time, voltage) == pytest.approx(40e-12, abs=1e-15)
    with pytest.raises(ValueError):
        channel.crossing_time(time, voltage, final=3.0)
    with pytest.raises(ValueError):
        channel.crossing_time(time, voltage[:-1])


def _ladder_pulse(tmp_path):
    stop = 3e-9
    deck = ("* host trace pulse response\n" + channel.ladder_text()
            + prbs.differential_pwl_text("src", "sp", "sn", prbs.pulse_pwl(1.0))
            + f"""Rsp sp inp 50
Rsn sn inn 50
Xtrace inp inn outp outn host_trace
Rlp outp 0 50
Rln outn 0 50
.tran 0.25p {stop} 0 1p
.control
run
wrdata pulse.txt v(outp) v(outn)
.endc
.end
""")
    spice.run(deck, tmp_path, "pulse", timeout=300)
    data = spice.read_wrdata(tmp_path / "pulse.txt", ["outp", "outn"])
    time = np.arange(0, stop, 0.25e-12)
    return time, np.interp(time, data["time"], data["outp"] - data["outn"])


def _steps(time, pulse):
    # adjacent one-UI pulses with centred linear edges add up to a step
    shifts = int(round(prbs.UI / (time[1] - time[0])))
    step = np.zeros_like(pulse)
    for start in range(0, len(pulse), shifts):
        step[start:] += pulse[:len(pulse) - start]
    return step


def test_ladder_pulse_matches_s21(tmp_path):
    time, ladder = _ladder_pulse(tmp_path)
    model_time, model = channel.pulse_response(1.0)
    model = np.interp(time, model_time, model)
    peak = model.max()
    assert ladder.max() == pytest.approx(peak, rel=0.03)
    assert np.sqrt(np.mean((ladder - model) ** 2)) < 0.01 * peak
    assert np.abs(ladder - model).max() < 0.03 * peak
    assert abs(time[np.argmax(ladder)] - time[np.argmax(model)]) <= 2e-12

    ladder_step = _steps(time, ladder)
    settled = channel.transfer([0.0])[0].real
    launch = 100e-12
    ladder_delay = channel.crossing_time(time, ladder_step, final=settled) - launch
    model_delay = channel.crossing_time(time, _steps(time, model), final=settled) - launch
    assert ladder_delay == pytest.approx(model_delay, abs=2e-12)
    assert ladder_delay == pytest.approx(channel.delay(), abs=2e-12)


def test_link_reduces_to_terminated_trace():
    frequency = np.array([0.0, 1e9, 8e9])
    plain = channel.link_transfer(frequency, tx_capacitance=0, coupling=0, rx_capacitance=0)
    assert np.allclose(plain, channel.transfer(frequency), rtol=1e-9)


def test_link_pad_capacitance_pole():
    # a vanishing trace leaves 50 ohm into 50 ohm with both pad capacitors in parallel
    frequency = np.array([8e9])
    result = channel.link_transfer(frequency, tx_capacitance=150e-15, coupling=0, rx_capacitance=100e-15,
                                   length=1e-9)
    load = 1 / (1 / 50 + 2j * np.pi * 8e9 * 250e-15)
    assert result[0] == pytest.approx(load / (50 + load), rel=1e-4)
