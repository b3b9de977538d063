# ------------------------------------------------------------------------------
# test_netlist.py            the one reader of SPICE netlists and cards
# ------------------------------------------------------------------------------

import pytest

from clampcap.method import netlist
from clampcap.method.netlist import NetlistError


# ---- lines and blocks --------------------------------------------------------

def test_continuations_joined_and_comments_dropped():
    text = "* title\nr1 a b\n+ 1k ; inline\n\n  * indented comment\nc1 a 0 1f\n"
    assert netlist.logical_lines(text) == ["r1 a b  1k", "c1 a 0 1f"]


def test_subcircuit_ports_and_lines():
    blocks = netlist.subckts(".subckt cell a b w=1\nr1 a b 1k\n.ends\nr2 a 0 1k\n")
    assert blocks == {"cell": dict(ports=["a", "b"], lines=["r1 a b 1k"])}


def test_subcircuit_with_no_ports():
    assert netlist.subckts(".subckt tie\nr1 x 0 1k\n.ends\n") == \
        {"tie": dict(ports=[], lines=["r1 x 0 1k"])}


def test_subcircuit_without_a_name_fails():
    with pytest.raises(NetlistError, match="subcircuit line without a name: .subckt"):
        netlist.subckts(".subckt\n.ends\n")


def test_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        netlist.read(tmp_path / "absent.sp")
    path = tmp_path / "one.sp"
    path.write_text(".subckt cell a\n.ends\n")
    assert netlist.subckt_ports(path, "cell") == ["a"]
    with pytest.raises(NetlistError, match="other has no subcircuit"):
        netlist.subckt_ports(path, "other")


# ---- instances and cards -----------------------------------------------------

def test_instance_nets_and_subcircuit():
    assert netlist.instance("x1 a b cell w = 2") == (["a", "b"], "cell")


@pytest.mark.parametrize("line", ["x1", "x1 cell"])
def test_instance_without_nets_fails(line):
    with pytest.raises(NetlistError, match=f"without nets or subcircuit: {line}$"):
        netlist.instance(line)


def test_diode_model_of_four_fields():
    assert netlist.instance_model("d1 a k DANTENNA") == "dantenna"


def test_diode_line_of_three_fields_fails():
    with pytest.raises(NetlistError, match="diode line without a model: d1 a k$"):
        netlist.instance_model("d1 a k")


def test_model_cards_with_numbers_and_text():
    cards = netlist.model_cards(".model DA d (rs = 2.5 cj0=1e-15\n+ level=x)\n")
    assert cards == {"da": dict(kind="d", values=dict(rs=2.5, cj0=1e-15, level="x"))}
