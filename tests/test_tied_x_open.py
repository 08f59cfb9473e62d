import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from tied_x_post import Netlist, NetlistError  # noqa: E402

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
    assert leaf[1].startswith("XMX d opened_gate s vss sg13_lv_nmos")
    assert leaf[2].startswith("XMO x d vdd vdd") and leaf[3].startswith("XC x vss")
    assert netlist.clones["pair__gates_x"]["ports"][-1] == "opened_gate"


def test_net_that_reaches_no_gate_is_refused():
    netlist = Netlist([LEAF])
    with pytest.raises(NetlistError, match="no gate"):
        netlist.open_level("core", [(0, [], "vdd")])
    with pytest.raises(NetlistError, match="no instance"):
        netlist.open_level("top", [(0, ["xmissing"], "n")])
