import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from opened_nets import Netlist, NetlistError  # noqa: E402

LEAF = """
.subckt pair y x d vdd vss
XMY d y s vss sg13_lv_nmos w=1u l=1u
XMX d x s vss sg13_lv_nmos w=1u l=1u
XMO x d vdd vdd sg13_lv_pmos w=1u l=1u
XC x vss cap_cmim w=10u l=10u
.ends
.subckt core a b vdd vss
x1 a n out vdd vss pair
x2 b n out vdd vss pair
xc n vss cap_cmim w=10u l=10u
.ends
.subckt top a b vdd vss
xcore a b vdd vss core
.ends
"""


def body(netlist, name):
    return netlist.clones[name]["body"]


def test_gates_on_a_net_move_to_a_port_of_their_own():
    netlist = Netlist([LEAF])
    clone, added, references = netlist.open_level("top", [(0, ["xcore"], "n")])
    assert added == ["n", "opened0_gate"]
    assert references[0] == [("new", "n"), ("new", "opened0_gate")]
    assert body(netlist, clone) == ["xcore a b vdd vss n opened0_gate core__opened_0"]

    # both pairs on n get the clone with the gate moved; the drain on x and the capacitor stay
    core = body(netlist, "core__opened_0")
    assert core[:2] == ["x1 a n out vdd vss opened0_gate pair__gates_x", "x2 b n out vdd vss opened0_gate pair__gates_x"]
    assert core[2].startswith("xc n vss cap_cmim")
    leaf = body(netlist, "pair__gates_x")
    assert leaf[1].startswith("XMX d opened_x_gate s vss sg13_lv_nmos")
    assert leaf[2].startswith("XMO x d vdd vdd") and leaf[3].startswith("XC x vss")
    assert netlist.clones["pair__gates_x"]["ports"][-1] == "opened_x_gate"


def test_net_that_reaches_no_gate_is_refused():
    netlist = Netlist([LEAF])
    with pytest.raises(NetlistError, match="no gate"):
        netlist.open_level("core", [(0, [], "vdd")])
    with pytest.raises(NetlistError, match="no instance"):
        netlist.open_level("top", [(0, ["xmissing"], "n")])


TWO_GATED = """
.subckt pair y x d g vdd vss
XMY d y s vss sg13_lv_nmos w=1u l=1u
XMG d g vss vss sg13_lv_nmos w=1u l=1u
XMO x d vdd vdd sg13_lv_pmos w=1u l=1u
.ends
.subckt core a b vdd vss
x1 n a out m vdd vss pair
xd n vss cap_cmim w=10u l=10u
.ends
.subckt top a b vdd vss
xp a b vdd vss core
xq a b vdd vss core
.ends
"""


def test_two_nets_opened_through_one_instance_each_get_a_gate_port():
    netlist = Netlist([TWO_GATED])
    clone, added, references = netlist.open_level("core", [(0, [], "n"), (1, [], "m")])
    assert added == ["n", "opened0_gate", "m", "opened1_gate"]
    assert body(netlist, clone)[0].startswith("x1 n a out m vdd vss opened0_gate opened1_gate pair__gates_y__gates_g")
    leaf = body(netlist, "pair__gates_y__gates_g")
    assert leaf[0].startswith("XMY d opened_y_gate s vss") and leaf[1].startswith("XMG d opened_g_gate vss vss")
    assert netlist.clones["pair__gates_y__gates_g"]["ports"][-2:] == ["opened_y_gate", "opened_g_gate"]


def test_the_same_net_opened_in_two_instances_is_not_shorted():
    netlist = Netlist([TWO_GATED])
    clone, added, _ = netlist.open_level("top", [(0, ["xp"], "n"), (1, ["xq"], "n")])
    assert added == ["n", "opened0_gate", "xq_n", "opened1_gate"]
    lines = body(netlist, clone)
    assert lines[0].split()[5:7] == ["n", "opened0_gate"] and lines[1].split()[5:7] == ["xq_n", "opened1_gate"]


def test_an_inner_net_is_brought_out_through_every_level():
    netlist = Netlist([LEAF])
    clone = netlist.port_level("top", [(["xcore"], "n", "tap")])
    assert netlist.clones[clone]["ports"][-1] == "tap"
    assert body(netlist, clone) == ["xcore a b vdd vss tap core__ports_tap"]
    assert netlist.clones["core__ports_tap"]["ports"] == ["a", "b", "vdd", "vss", "n"]
    assert netlist.net_name("top", ["xcore"], "n") == "xcore.n"


def test_a_missing_net_or_a_port_is_not_brought_out():
    netlist = Netlist([LEAF])
    with pytest.raises(NetlistError, match="no net"):
        netlist.port_level("core", [([], "nothing", "tap")])
    with pytest.raises(NetlistError, match="port of core"):
        netlist.port_level("core", [([], "a", "tap")])
    with pytest.raises(NetlistError, match="no instance"):
        netlist.port_level("top", [(["xmissing"], "n", "tap")])
