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


# CPU record

from pufir.spice import cpu_seconds


def test_cpu_seconds_sums_each_deck(tmp_path):
    assert cpu_seconds(tmp_path) == {}
    (tmp_path / "cpu.txt").write_text("pulse0 26.6\nslicer 3.5\npulse0 1.4\n")
    assert cpu_seconds(tmp_path) == {"pulse0": pytest.approx(28.0), "slicer": pytest.approx(3.5)}


@pytest.mark.parametrize("text", ["pulse0 26.6\nslicer\n", "pulse0 fast\n", "pulse0 1 2\n"])
def test_cpu_seconds_refuses_a_garbled_line(tmp_path, text):
    (tmp_path / "cpu.txt").write_text(text)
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
