import numpy as np
import pytest

from pufir import blocks, deck

VDD = 0.7
STEP = 0.5e-12


def _slicer_run(trip, low=-0.02, high=0.02, delay=35e-12, invert=False):
    """Clock, held decisions and half-ramp of an ideal slicer on the deck's ramp."""
    period = deck.CLOCK_PERIOD
    stop = blocks.RAMP_START + (blocks.RAMP_CYCLES + 1) * period
    time = np.arange(0, stop, STEP)
    phase = (time - period / 2) % period
    clock = np.where((time > period / 2) & (phase < period / 2), VDD, 0.0)
    ramp_end = blocks.RAMP_START + blocks.RAMP_CYCLES * period
    ramp = np.interp(time, [0, blocks.RAMP_START, ramp_end], [low / 2, low / 2, high / 2])
    output = np.zeros_like(time)
    for edge in np.arange(period / 2, stop, period):
        decision = 2 * np.interp(edge, time, ramp) > trip
        output[time >= edge + delay] = VDD * (decision != invert)
    return time, clock, output, ramp


@pytest.mark.parametrize("trip", [-0.0123, 0.0041])
def test_trip_point_known(trip):
    time, clock, output, ramp = _slicer_run(trip)
    found = blocks.trip_point(time, clock, output, ramp, VDD)
    # one cycle of ramp is 2 mV, so the midpoint is within half of it
    assert found == pytest.approx(trip, abs=1.1e-3)


def test_trip_point_wide_ramp():
    time, clock, output, ramp = _slicer_run(0.071, low=0.0, high=0.12)
    assert blocks.trip_point(time, clock, output, ramp, VDD) == pytest.approx(0.071, abs=3.1e-3)


def test_trip_point_through_dither():
    time, clock, output, ramp = _slicer_run(0.0021)
    edges = np.arange(deck.CLOCK_PERIOD / 2, time[-1], deck.CLOCK_PERIOD)
    # the decision after the first one falls back for a cycle, as the transistor slicer does
    first = next(edge for edge in edges if output[np.searchsorted(time, edge + 40e-12)] > 0)
    output[(time >= first + deck.CLOCK_PERIOD) & (time < first + 2 * deck.CLOCK_PERIOD)] = 0.0
    assert blocks.trip_point(time, clock, output, ramp, VDD) == pytest.approx(0.0021 + 1e-3, abs=1.1e-3)


def test_trip_point_refuses_bad_runs():
    time, clock, output, ramp = _slicer_run(0.05)
    with pytest.raises(RuntimeError):
        blocks.trip_point(time, clock, output, ramp, VDD)
    time, clock, output, ramp = _slicer_run(0.0, invert=True)
    with pytest.raises(RuntimeError):
        blocks.trip_point(time, clock, output, ramp, VDD)
    time, clock, output, ramp = _slicer_run(0.0)
    output[len(output) * 3 // 4:-len(output) // 20] = 0.0
    with pytest.raises(RuntimeError):
        blocks.trip_point(time, clock, output, ramp, VDD)
    with pytest.raises(ValueError):
        blocks.trip_point(time, clock[:-1], output, ramp, VDD)


def test_slicer_deck_codes():
    class Corner:
        header = "header.spice"
        netlist = "cells.spice"
    text = blocks.slicer_deck(Corner(), 0.5)
    # the threshold instance at +16 sets only thb4, the trim instance at +63 every bit under the trim's MSB
    assert "Xththreshold high low high low low low low thpthreshold" in text
    assert "Xstrim iptrim intrim thz thz ck otrim obtrim high low high high high high high high vdd" in text
    assert "Xsdata ipdata indata thz thz ck odata obdata high low low low low low low low vdd" in text


def _slicer_file(workdir, trips):
    """slicer.txt as ngspice writes it, with an ideal slicer on each ramp of the deck."""
    columns = []
    for name, (_, _, low, high) in blocks.SLICER_RAMPS.items():
        time, clock, output, ramp = _slicer_run(trips[name], low=low, high=high)
        columns += [output, ramp]
    np.savetxt(workdir / "slicer.txt", np.column_stack([value for column in [clock] + columns
                                                         for value in (time, column)]))


@pytest.mark.parametrize("threshold, trim, data, error", [(0.0651, -0.1233, 0.0021, -0.0032),
                                                         (0.0212, -0.0601, -0.0047, 0.0053)])
def test_slicer_steps_known(tmp_path, monkeypatch, threshold, trim, data, error):
    trips = dict(threshold=threshold, trim=trim, data=data, error=error)
    monkeypatch.setattr(blocks, "run", lambda text, workdir, name: _slicer_file(workdir, trips))
    corner = transfer_corner(tmp_path)
    steps = blocks.slicer_steps(corner, tmp_path, 0.5)
    # each trip point is found within half a ramp cycle (6 mV on the threshold ramp)
    assert steps["threshold_step"] == pytest.approx((threshold - error) / blocks.THRESHOLD_CODE, abs=0.4e-3)
    assert steps["trim_step"] == pytest.approx((data - trim) / blocks.TRIM_CODE, abs=0.1e-3)
    assert steps["data_offset"] == pytest.approx(data, abs=1.1e-3)
    assert steps["error_offset"] == pytest.approx(error, abs=1.1e-3)


def test_slicer_steps_refuse_a_missing_column(tmp_path, monkeypatch):
    def short(text, workdir, name):
        _slicer_file(workdir, dict(threshold=0.06, trim=-0.1, data=0.0, error=0.001))
        np.savetxt(workdir / "slicer.txt", np.loadtxt(workdir / "slicer.txt")[:, :-2])
    monkeypatch.setattr(blocks, "run", short)
    with pytest.raises(RuntimeError):
        blocks.slicer_steps(transfer_corner(tmp_path), tmp_path, 0.5)


@pytest.mark.parametrize("final, start, ratio", [(30.7e-12, 22e-12, 0.57), (45e-12, 52e-12, 0.4)])
def test_settled_delay_geometric(final, start, ratio):
    delays = [final + (start - final) * ratio ** index for index in range(5)]
    assert blocks.settled_delay(delays) == pytest.approx(final, abs=1e-15)
    # a settled delay stays where it is
    assert blocks.settled_delay([30e-12, 30e-12, 30e-12]) == pytest.approx(30e-12)


def test_settled_delay_refuses_drift():
    with pytest.raises(ValueError):
        blocks.settled_delay([30e-12, 31e-12, 32e-12])
    with pytest.raises(ValueError):
        blocks.settled_delay([30e-12, 31e-12, 30.5e-12])
    with pytest.raises(ValueError):
        blocks.settled_delay([30e-12, 31e-12])
    with pytest.raises(ValueError):
        blocks.settled_delay([30e-12, np.nan, 31e-12])


def test_shared_corner_merges_units_in_a_copy(tmp_path):
    from pufir.spice import Corner
    device = "nmos_lvt l=20n nfin=2 asej=2.92e-15 adej=2.92e-15 psej=2.16e-7 pdej=2.16e-7"
    cells = f"* The cells of bench lane\n.subckt bias a b vss\nN1 a b vss vss {device}\nN2 a b vss vss {device}\n.ends bias\n"
    (tmp_path / "lane.spice").write_text(cells)
    corner = Corner("tt", tmp_path / "header.spice", tmp_path / "lane.spice", {"vdd": 0.7})
    corner.delay_trim = 3
    shared = blocks.shared_corner(corner, tmp_path)
    text = shared.netlist.read_text()
    assert text.startswith("* The cells of bench lane\n")
    assert "N1 a b vss vss nmos_lvt l=20n nfin={2*(2)} asej={2*(2.92e-15)}" in text
    assert "N2 " not in text
    assert shared.delay_trim == 3 and shared.header == corner.header
    assert corner.netlist == tmp_path / "lane.spice"
    assert (tmp_path / "lane.spice").read_text() == cells
    assert f".include {shared.netlist}" in blocks.header(shared)


# weight transfer through the line

class TransferRun:
    """Stands in for ngspice on the transfer deck, writing its three files as a tap of gain code/31 behind
    a line of the given gain would."""

    def __init__(self, line_gain=0.97, bend=0.0, negative_sign=-1):
        self.line_gain, self.bend, self.negative_sign = line_gain, bend, negative_sign
        self.decks = []

    def __call__(self, deck_text, workdir, name):
        self.decks.append(deck_text)
        sweep = np.array([-0.4, 0.4])
        tap_input = self.line_gain * sweep / blocks.PAD_DRIVE
        rows = []
        for code in range(deck.WEIGHT_FULL_SCALE + 1):
            # a bend lowers the gain of the small codes only
            gain = code / 31 * (1 - self.bend * (31 - code) / 31)
            for drive, level in zip(sweep, tap_input):
                rows.append([drive, 0.5 + gain * level / 2, drive, 0.5 - gain * level / 2, drive, code, drive, level])
        np.savetxt(workdir / "transfer1.txt", rows)
        negative = [[drive, 0.5 + self.negative_sign * level / 2, drive, 0.5 - self.negative_sign * level / 2,
                     drive, -31, drive, level] for drive, level in zip(sweep, tap_input)]
        np.savetxt(workdir / "negative1.txt", negative)
        trims = [[code, 0.5 + 1e-3 * code / 2, code, 0.5 - 1e-3 * code / 2] for code in blocks.SUMMER_TRIMS]
        np.savetxt(workdir / "summer1.txt", trims)


def transfer_corner(tmp_path):
    from pufir.spice import Corner
    corner = Corner("tt", tmp_path / "header.spice", tmp_path / "cells.spice", {"vdd": 0.7})
    corner.delay_trim = 5
    return corner


def test_transfer_gains_known(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run", TransferRun())
    gains, table, summer = blocks.transfers(transfer_corner(tmp_path), tmp_path, tap=1, amplitudes=(-0.05, 0.05))
    assert gains[31] == pytest.approx(1.0)
    assert gains[16] == pytest.approx(16 / 31, rel=1e-6)
    assert gains[-8] == pytest.approx(-8 / 31, rel=1e-6)
    # the table carries the swing that reached the tap, not the drive
    assert table[31][0] == pytest.approx([-0.0485, 0.0485])
    assert summer["trim_step"] == pytest.approx(1e-3)

    monkeypatch.setattr(blocks, "run", TransferRun(bend=0.5))
    bent, _, _ = blocks.transfers(transfer_corner(tmp_path), tmp_path, tap=1, amplitudes=(-0.05, 0.05))
    assert bent[16] == pytest.approx(16 / 31 * (1 - 0.5 * 15 / 31), rel=1e-6)


def test_transfer_deck_drives_through_the_line(tmp_path):
    text = blocks.transfer_deck(transfer_corner(tmp_path), 2, (-0.05, 0.05))
    # the tap stays on its line node and the pads carry the drive
    assert "Xt2 in2p in2n w2p w2n sump sumn" in text
    assert "drvp" not in text
    # the other taps sit at their own nodes' common mode, with no signal
    for other in (0, 1, 3, 4):
        assert f"Xt{other} cm{other} cm{other} w{other}p w{other}n sump sumn" in text
        assert f"Ecm{other} cm{other} 0 vol='(v(in{other}p)+v(in{other}n))/2'" in text
    assert "Ecm2" not in text
    assert "Rtxp txp padp 50" in text and "Evp txp vtt vin 0 0.5" in text
    assert "dc Vin -0.4000 0.4000 0.8000" in text
    for stage in range(1, 5):
        assert f"Vhold{stage} xd{stage}.senp xd{stage}.senn 0" in text
    assert "v(in2p)-v(in2n)" in text


@pytest.mark.parametrize("line_gain", [0.01, 2.0])
def test_transfer_refuses_a_drive_that_missed_the_tap(tmp_path, monkeypatch, line_gain):
    monkeypatch.setattr(blocks, "run", TransferRun(line_gain=line_gain))
    with pytest.raises(RuntimeError):
        blocks.transfers(transfer_corner(tmp_path), tmp_path, tap=1, amplitudes=(-0.05, 0.05))


def test_transfer_refuses_a_sign_that_does_not_mirror(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run", TransferRun(negative_sign=1))
    with pytest.raises(RuntimeError):
        blocks.transfers(transfer_corner(tmp_path), tmp_path, tap=1, amplitudes=(-0.05, 0.05))


def test_transfer_refuses_a_deck_that_wrote_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run", lambda *args: None)
    with pytest.raises((OSError, ValueError)):
        blocks.transfers(transfer_corner(tmp_path), tmp_path, tap=1, amplitudes=(-0.05, 0.05))


# pulse responses

def _pulse_files(workdir, settle, peaks, arrivals, level=0.002):
    """pulse{tap}.txt with a 40 ps triangle on a constant summer level, on the deck's own time steps."""
    time = np.concatenate([np.arange(0, 1.6e-9, 4e-12), [1.6e-9]])
    for tap, (peak, arrival) in enumerate(zip(peaks, arrivals)):
        centre = settle + arrival
        summer = level + peak * np.clip(1 - np.abs(time - centre) / 20e-12, 0, None)
        np.savetxt(workdir / f"pulse{tap}.txt", np.column_stack([time, summer, time, summer, time, summer]))


def pulse_corner(tmp_path):
    corner = transfer_corner(tmp_path)
    corner.params.update(tx_vppd=0.8, tx_edge=20e-12)
    return corner


def test_pulse_responses_known(tmp_path, monkeypatch):
    peaks = [0.020, 0.014, 0.013, 0.007, 0.005]
    arrivals = [402e-12, 462e-12, 522e-12, 582e-12, 642e-12]     # peaks on the 4 ps steps
    settle = 0.05e-9
    monkeypatch.setattr(blocks, "run", lambda text, workdir, name: _pulse_files(workdir, settle, peaks, arrivals))
    time, responses, baselines = blocks.pulse_responses(pulse_corner(tmp_path), tmp_path, with_baselines=True)
    assert time[1] - time[0] == pytest.approx(0.5e-12)
    assert time[-1] == pytest.approx(blocks.channel.delay() + blocks.PULSE_SPAN, abs=1e-12)
    assert baselines == pytest.approx([0.002] * 5)
    for tap in range(5):
        # the level before the pulse is taken off, and the peak lands at its time from the bit's start
        assert responses[tap].max() == pytest.approx(peaks[tap], rel=1e-3)
        assert time[np.argmax(responses[tap])] == pytest.approx(arrivals[tap], abs=1e-12)
        assert responses[tap][0] == pytest.approx(0, abs=1e-9)


def test_pulse_responses_refuse_a_missing_deck(tmp_path, monkeypatch):
    def three(text, workdir, name):
        _pulse_files(workdir, 0.05e-9, [0.02] * 3, [4e-10] * 3)
    monkeypatch.setattr(blocks, "run", three)
    with pytest.raises(OSError):
        blocks.pulse_responses(pulse_corner(tmp_path), tmp_path)
