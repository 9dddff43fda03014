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
