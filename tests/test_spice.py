import re
import numpy as np
import pytest

from pufir.spice import SpiceError, flatten, mismatched, subcircuits

NETLIST = """
* two-level cell with a sized pair
.subckt pair a b da db s vss fins=1
Na da a s vss nmos_lvt l=20n nfin={fins} asej={fins*1.46e-15}
Nb db b s vss nmos_lvt l=20n nfin={fins} $ comment with {fins}
Cw s vss {cwire*cscale}
.ends pair

.subckt amp inp inn outp outn vdd vss
+ size=2
Xp inp inn outn outp tail vss pair fins={3*size}
Ntail tail nb vss vss nmos_lvt l=20n nfin=4
Rl outp vdd {1k*rscale}
.ends amp
"""


def test_subcircuits_reads_ports_and_defaults():
    cells = subcircuits(NETLIST)
    assert cells["pair"][0] == ["a", "b", "da", "db", "s", "vss"]
    assert cells["pair"][1] == {"fins": "1"}
    assert cells["amp"][1] == {"size": "2"}
    assert len(cells["amp"][2]) == 3


def test_flatten_expands_with_parameters_and_inner_names():
    lines = flatten(NETLIST, "amp")
    assert lines[0].startswith("Na_xp outn inp tail vss nmos_lvt")
    assert "nfin={(3*(2))}" in lines[0]
    assert "asej={(3*(2))*1.46e-15}" in lines[0]
    assert lines[1].startswith("Nb_xp outp inn tail vss")
    assert lines[2] == "Cw_xp tail vss {cwire*cscale}"
    assert lines[3].startswith("Ntail tail nb vss vss")
    assert len(lines) == 5


def test_flatten_names_inner_nets_after_the_instance():
    netlist = NETLIST.replace("Cw s vss", "Rs s mid 10\nCw mid vss")
    lines = flatten(netlist, "amp")
    assert "Rs_xp tail xp_mid 10" in lines
    assert "Cw_xp xp_mid vss {cwire*cscale}" in lines


def test_flatten_refuses_missing_cell_and_wrong_port_count():
    with pytest.raises(SpiceError):
        flatten(NETLIST, "nocell")
    broken = NETLIST.replace("Xp inp inn outn outp tail vss pair", "Xp inp inn outn outp tail pair")
    with pytest.raises(SpiceError):
        flatten(broken, "amp")
    with pytest.raises(SpiceError):
        subcircuits(".subckt open a b\nRa a b 1\n")


def test_mismatched_draws_one_shift_a_transistor_in_order():
    text = mismatched(NETLIST, "amp", np.random.default_rng(7), 0.011, name="amp_seed7")
    draws = np.random.default_rng(7).normal(0.0, 0.011, 3)
    shifts = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]
    assert shifts == pytest.approx(draws, abs=1e-6)
    assert text.splitlines()[0] == ".subckt amp_seed7 inp inn outp outn vdd vss"
    assert text.splitlines()[-1] == ".ends amp_seed7"
    assert "delvtrand" not in [line for line in text.splitlines() if line.startswith("R")][0]


def test_flatten_carries_inner_nets_into_nested_instances():
    netlist = NETLIST + """
.subckt top in ref outp outn vdd vss
Xa in ref outp outn vdd vss amp
.ends top
"""
    lines = flatten(netlist, "top")
    assert lines[0].startswith("Na_xa_xp outn in xa_tail vss")
    assert lines[2] == "Cw_xa_xp xa_tail vss {cwire*cscale}"
    assert lines[3].startswith("Ntail_xa xa_tail xa_nb vss vss")
    assert lines[4] == "Rl_xa outp vdd {1k*rscale}"


# Store of block deck results

import threading
import time

from pufir import spice
from pufir.spice import DeckStore, cpu_seconds, deck_key, store_dir

DECK = """* stored deck
.include {header}
R1 a 0 1k
.tran 1p 10p
.control
run
wrdata out.txt v(a)
.endc
.end
"""


@pytest.fixture
def stand_in(monkeypatch):
    """ngspice replaced by a stand-in that writes the deck's output and log and counts its runs."""
    calls = []
    lock = threading.Lock()

    def fake_run(deck_text, workdir, name, timeout=3600):
        with lock:
            calls.append(name)
        time.sleep(0.2)
        (workdir / f"{name}.sp").write_text(deck_text)
        (workdir / "out.txt").write_text("0 1.5\n1e-12 2.5\n")
        (workdir / f"{name}.log").write_text("stand-in log\n")
        with open(workdir / "cpu.txt", "a") as record:
            print(f"{name} 3.0", file=record)
        return "stand-in log\n"

    monkeypatch.setattr(spice, "run", fake_run)
    monkeypatch.setattr(spice, "ngspice_version", lambda: "** ngspice-45 : stand-in\n")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return calls


def _bench(tmp_path, bench, header_text="* tt\n.param vdd=0.7\n"):
    folder = tmp_path / bench
    folder.mkdir()
    (folder / "header.spice").write_text(header_text)
    return folder, DECK.format(header=folder / "header.spice")


def test_key_follows_included_content_not_path(tmp_path, stand_in):
    lane, lane_deck = _bench(tmp_path, "lane")
    model, model_deck = _bench(tmp_path, "model")
    assert lane_deck != model_deck
    assert deck_key(lane_deck, lane, "d") == deck_key(model_deck, model, "d")
    assert deck_key(lane_deck, lane, "d") != deck_key(lane_deck, lane, "e")


def test_key_changes_with_one_byte_of_a_nested_include(tmp_path, stand_in):
    folder, text = _bench(tmp_path, "lane", "* tt\n.include inner.spice\n")
    (folder / "inner.spice").write_text(".param vdd=0.7\n")
    before = deck_key(text, folder, "d")
    (folder / "inner.spice").write_text(".param vdd=0.8\n")
    assert deck_key(text, folder, "d") != before
    (folder / "inner.spice").write_text(".param vdd=0.7\n")
    assert deck_key(text, folder, "d") == before


def test_key_refuses_missing_include_and_unkeyed_reads(tmp_path, stand_in):
    folder, text = _bench(tmp_path, "lane", "* tt\n.include nowhere.spice\n")
    with pytest.raises(SpiceError):
        deck_key(text, folder, "d")
    folder, text = _bench(tmp_path, "model")
    with pytest.raises(SpiceError):
        deck_key(text.replace("R1 a 0 1k", "Vin a 0 pwl file=wave.txt"), folder, "d")


CELLS = """* cells
.param wide=2
.subckt leaf a b
R1 a b 1k
.ends leaf
.subckt mid a b
Xl a b
+ leaf
.ends mid
.subckt outer a b fins=1
Xm a b mid params: fins = {2*fins}
.ends outer
.subckt other a b
.param half=0.5
R1 a b {half*1k}
.ends other
.subckt leaf a b
R1 a b 3k
.ends leaf
"""


def _cells_deck(tmp_path, bench, cell, cells=CELLS):
    folder = tmp_path / bench
    folder.mkdir(exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    return folder, f"* {cell} deck\n.include cells.spice\nX1 a 0 {cell} $ the cell\n" + DECK.split("\n", 2)[2]


def test_key_follows_a_patched_subcircuit_two_levels_down(tmp_path, stand_in):
    reaching, reaching_deck = _cells_deck(tmp_path, "outer", "outer")
    apart, apart_deck = _cells_deck(tmp_path, "other", "other")
    keys = deck_key(reaching_deck, reaching, "d"), deck_key(apart_deck, apart, "d")
    patched = CELLS.replace("R1 a b 1k", "R1 a b 0.5k")
    _cells_deck(tmp_path, "outer", "outer", patched)
    _cells_deck(tmp_path, "other", "other", patched)
    assert deck_key(reaching_deck, reaching, "d") != keys[0]
    assert deck_key(apart_deck, apart, "d") == keys[1]


def test_key_keeps_the_first_of_two_definitions(tmp_path, stand_in):
    folder, text = _cells_deck(tmp_path, "outer", "outer")
    before = deck_key(text, folder, "d")
    _cells_deck(tmp_path, "outer", "outer", CELLS.replace("R1 a b 3k", "R1 a b 6k"))
    assert deck_key(text, folder, "d") == before
    _cells_deck(tmp_path, "outer", "outer", CELLS.replace("R1 a b 1k", "R1 a b 6k"))
    assert deck_key(text, folder, "d") != before


def test_key_keeps_every_setting_and_refuses_a_missing_subcircuit(tmp_path, stand_in):
    folder, text = _cells_deck(tmp_path, "outer", "outer")
    before = deck_key(text, folder, "d")
    for change in (("wide=2", "wide=3"), ("half=0.5", "half=0.6")):
        _cells_deck(tmp_path, "outer", "outer", CELLS.replace(*change))
        assert deck_key(text, folder, "d") != before
    _cells_deck(tmp_path, "outer", "outer", CELLS.replace("+ leaf", "+ leaves"))
    with pytest.raises(SpiceError, match="leaves"):
        deck_key(text, folder, "d")
    _cells_deck(tmp_path, "outer", "outer", CELLS.replace(".ends mid\n", ""))
    with pytest.raises(SpiceError):
        deck_key(text, folder, "d")


def test_same_deck_twice_runs_once_and_copies(tmp_path, stand_in):
    store = DeckStore(tmp_path / "store")
    lane, lane_deck = _bench(tmp_path, "lane")
    model, model_deck = _bench(tmp_path, "model")
    store.run(model_deck, model, "d")
    log = store.run(lane_deck, lane, "d")
    assert stand_in == ["d"]
    assert log == "stand-in log\n"
    assert (lane / "out.txt").read_text() == "0 1.5\n1e-12 2.5\n"
    assert (lane / "d.sp").read_text() == lane_deck
    assert cpu_seconds(model) == {"d": 3.0}
    assert cpu_seconds(lane) == {"d": None}


def test_changed_header_runs_again(tmp_path, stand_in):
    store = DeckStore(tmp_path / "store")
    lane, lane_deck = _bench(tmp_path, "lane")
    model, model_deck = _bench(tmp_path, "model", "* tt\n.param vdd=0.71\n")
    store.run(lane_deck, lane, "d")
    store.run(model_deck, model, "d")
    assert stand_in == ["d", "d"]


@pytest.mark.parametrize("damage", ["missing", "changed", "manifest"])
def test_damaged_entry_fails_the_reader(tmp_path, stand_in, damage):
    store = DeckStore(tmp_path / "store")
    lane, lane_deck = _bench(tmp_path, "lane")
    model, model_deck = _bench(tmp_path, "model")
    store.run(lane_deck, lane, "d")
    entry = store.folder / deck_key(lane_deck, lane, "d")
    if damage == "missing":
        (entry / "out.txt").unlink()
    elif damage == "changed":
        (entry / "out.txt").write_text("0 1.5\n1e-12 2.6\n")
    else:
        (entry / "manifest.json").write_text("{garbled")
    with pytest.raises(SpiceError):
        store.run(model_deck, model, "d")
    assert stand_in == ["d"]


def test_failed_deck_is_not_stored(tmp_path, stand_in, monkeypatch):
    store = DeckStore(tmp_path / "store")
    lane, lane_deck = _bench(tmp_path, "lane")

    def failing(deck_text, workdir, name, timeout=3600):
        stand_in.append(name)
        raise SpiceError("aborted")

    monkeypatch.setattr(spice, "run", failing)
    with pytest.raises(SpiceError):
        store.run(lane_deck, lane, "d")
    assert not (store.folder / deck_key(lane_deck, lane, "d")).exists()
    with pytest.raises(SpiceError):
        store.run(lane_deck, lane, "d")
    assert stand_in == ["d", "d"]


def test_deck_without_its_output_is_not_stored(tmp_path, stand_in, monkeypatch):
    store = DeckStore(tmp_path / "store")
    lane, lane_deck = _bench(tmp_path, "lane")
    (lane / "out.txt").write_text("stale\n")

    def silent(deck_text, workdir, name, timeout=3600):
        (workdir / f"{name}.log").write_text("no output\n")
        return "no output\n"

    monkeypatch.setattr(spice, "run", silent)
    with pytest.raises(SpiceError):
        store.run(lane_deck, lane, "d")
    assert not any(path.is_dir() for path in store.folder.iterdir())


def test_two_threads_on_one_key_run_it_once(tmp_path, stand_in):
    store = DeckStore(tmp_path / "store")
    benches = [_bench(tmp_path, name) for name in ("lane", "model")]
    start = threading.Barrier(2)
    errors = []

    def bench(folder, text):
        try:
            start.wait()
            DeckStore(tmp_path / "store").run(text, folder, "d")
        except Exception as error:
            errors.append(error)

    threads = [threading.Thread(target=bench, args=pair) for pair in benches]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert not errors
    assert stand_in == ["d"]
    for folder, _ in benches:
        assert (folder / "out.txt").read_text() == "0 1.5\n1e-12 2.5\n"
    assert sorted(cpu_seconds(folder)["d"] is None for folder, _ in benches) == [False, True]
    assert store.folder.is_dir()


def test_store_dir_in_a_signoff_run_and_outside(tmp_path, monkeypatch):
    run_folder = tmp_path / "run"
    corner = run_folder / "spec" / "model" / "tt"
    corner.mkdir(parents=True)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert store_dir(corner) == corner.parent / "block_store"

    monkeypatch.setenv("SIGNOFF_DIR", str(corner))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SpiceError):
        store_dir(corner)
    (run_folder / ".signoff").write_text("")
    assert store_dir(corner) == run_folder / "spec" / "block_store"
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    with pytest.raises(SpiceError):
        store_dir(corner)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    other = run_folder / "elsewhere" / "model" / "tt"
    other.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(other))
    with pytest.raises(SpiceError):
        store_dir(other)


def test_store_dir_of_a_fault_run_is_the_main_run_store(tmp_path, monkeypatch):
    main = tmp_path / "pufir"
    fault = main / "faults" / "summer_load_half" / "run"
    corner = fault / "spec" / "model" / "tt"
    corner.mkdir(parents=True)
    (fault / ".signoff").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(corner))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SpiceError):
        store_dir(corner)
    (main / ".signoff").write_text("")
    assert store_dir(corner) == main / "spec" / "block_store"

    for wrong in (main / "faults" / "summer_load_half" / "rerun", main / "faults" / "run"):
        corner = wrong / "spec" / "model" / "tt"
        corner.mkdir(parents=True)
        (wrong / ".signoff").write_text("")
        monkeypatch.setenv("SIGNOFF_DIR", str(corner))
        with pytest.raises(SpiceError):
            store_dir(corner)


def test_cpu_seconds_sums_runs_and_marks_taken_decks(tmp_path):
    (tmp_path / "cpu.txt").write_text("pulse0 26.6\nslicer taken\npulse0 1.4\n")
    assert cpu_seconds(tmp_path) == {"pulse0": 28.0, "slicer": None}
    (tmp_path / "cpu.txt").write_text("pulse0 26.6\nslicer\n")
    with pytest.raises(SpiceError):
        cpu_seconds(tmp_path)
    (tmp_path / "cpu.txt").write_text("pulse0 fast\n")
    with pytest.raises(SpiceError):
        cpu_seconds(tmp_path)


# parallel units

from pufir.spice import merged_units, run, write_header

UNITS = """* units
.subckt unit a b t vss
Np a b t vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
.ends unit
.subckt loaded a b t vss
Np a b t vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}
Cw t vss 1f
.ends loaded
.subckt top a b c t vss
Xu1 a b t vss unit
Xu2 a b t vss unit
Xu3 a b t vss unit
Xv1 a c t vss unit
Xl1 a b t vss loaded
Xl2 a b t vss loaded
Nb1 a b vss vss pmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nb2 a b vss vss pmos_lvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={12*1.08e-7} pdej={12*1.08e-7}
Nm1 a c vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01
Nm2 a c vss vss nmos_lvt l=20n nfin=2 delvtrand=0.01
.ends top
"""


def test_merged_units_joins_identical_parallel_instances():
    text = merged_units(UNITS)
    top = subcircuits(text)["top"][2]
    assert "Xu1 a b t vss unit_x3" in top
    assert not any(line.startswith(("Xu2", "Xu3")) for line in top)
    assert "Xv1 a c t vss unit" in top
    ports, _, body = subcircuits(text)["unit_x3"]
    assert ports == ["a", "b", "t", "vss"]
    assert body == ["Np a b t vss nmos_lvt l=20n nfin={3*(1)} asej={3*(1*1.46e-15)} adej={3*(1*1.46e-15)} "
                    "psej={3*(1*1.08e-7)} pdej={3*(1*1.08e-7)}"]


def test_merged_units_joins_identical_transistors_and_keeps_the_rest():
    top = subcircuits(merged_units(UNITS))["top"][2]
    assert "Nb1 a b vss vss pmos_lvt l=20n nfin={2*(12)} asej={2*(12*1.46e-15)} adej={2*(12*1.46e-15)} " \
           "psej={2*(12*1.08e-7)} pdej={2*(12*1.08e-7)}" in top
    assert not any(line.startswith("Nb2") for line in top)
    # a unit with more than transistors inside, and transistors with their own mismatch, stay apart
    assert sum(line.startswith(("Xl1", "Xl2")) for line in top) == 2
    assert sum(line.startswith(("Nm1", "Nm2")) for line in top) == 2


def test_merged_units_refuses_continuation_lines():
    with pytest.raises(SpiceError):
        merged_units(UNITS.replace("pdej={12*1.08e-7}\nNb2", "\n+ pdej={12*1.08e-7}\nNb2", 1))


def test_merged_units_draw_the_same_current(tmp_path):
    header = tmp_path / "header.spice"
    write_header(header, "tt")
    units = ".subckt pair d g s vss\n" \
            "Nn d g s vss nmos_lvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={1*1.08e-7} pdej={1*1.08e-7}\n" \
            ".ends pair\n.subckt bank d g s vss\n" + "".join(f"Xu{k} d g s vss pair\n" for k in range(6)) + \
            ".ends bank\n"
    currents = []
    for name, text in (("units", units), ("merged", merged_units(units))):
        deck = "\n".join([f"* {name}", f".include {header}", text, "Vd d 0 0.5", "Vg g 0 0.45",
                          "Xb d g 0 0 bank", ".control", "op", "print -i(Vd)", ".endc", ".end"])
        log = run(deck, tmp_path / name, name)
        currents.append(float(re.search(r"-i\(vd\)\s*=\s*(\S+)", log, re.I).group(1)))
    assert currents[0] > 1e-6
    assert abs(currents[1] - currents[0]) < 1e-6 * currents[0]


def test_merged_units_keeps_a_second_definition_apart():
    text = UNITS + UNITS.split("\n", 1)[1].replace("Xu2", "Xw2").replace("Xu3", "Xw3")
    merged = merged_units(text)
    tops = [line for line in merged.splitlines() if line.startswith(("Xu", "Xw"))]
    assert tops == ["Xu1 a b t vss unit_x3", "Xu1 a b t vss unit_x3"]
    assert sum(line.startswith("Xv1 a c t vss unit") for line in merged.splitlines()) == 2
