# ------------------------------------------------------------------------------
# test_netlist.py            the one reader of SPICE netlists and cards
# ------------------------------------------------------------------------------

import pytest

from clampcap.method import kit, netlist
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


# ---- stage outputs -----------------------------------------------------------

STAGES = """
.subckt nand2 vdd vss y a b
xn1 vss a mid vss sg13_lv_nmos w=1u
xn2 mid b y vss sg13_lv_nmos w=1u
xp1 y a vdd vdd sg13_lv_pmos w=1u
xp2 y b vdd vdd sg13_lv_pmos w=1u
{joined}
.ends
.subckt cell vdd vss a b c out
xgate vdd vss y a b nand2
xinvn out a vss vss sg13_hv_nmos w=1u
xinvp out a vdd vdd sg13_hv_pmos w=1u
.ends
"""


@pytest.fixture(scope="module")
def kit_blocks():
    return netlist.read(kit.io_netlist())


@pytest.mark.parametrize("joined, outputs", [
    # the NMOS stack node joins no PMOS: not a stage output
    ("",                               ["out", "xcell.y"]),
    # a PMOS on the stack node makes it one
    ("xpk mid c vdd vdd sg13_lv_pmos", ["out", "xcell.xgate.mid", "xcell.y"]),
])
def test_stage_outputs_without_stack_nodes(joined, outputs):
    blocks = netlist.subckts(STAGES.format(joined=joined))
    assert netlist.stage_outputs(blocks, "cell", "a") == outputs
    assert netlist.stage_outputs(blocks, "cell", "a", exclude=("out",)) == outputs[1:]


def test_stage_outputs_match_names_in_any_case():
    # SPICE is not case-sensitive; ngspice prints lower case
    upper = STAGES.format(joined="").upper().replace(".SUBCKT", ".subckt") \
        .replace(".ENDS", ".ends")
    blocks = netlist.subckts(upper)
    assert netlist.stage_outputs(blocks, "Cell", "A") == ["out", "xcell.y"]


@pytest.mark.parametrize("text, cell, net, message", [
    (STAGES.format(joined=""), "other", "a", "other has no subcircuit"),
    (STAGES.format(joined=""), "cell", "y", "y is not a port of cell"),
    (".subckt cell a y vss\nxn y a vss sg13_lv_nmos\n.ends\n", "cell", "a",
     "MOS line without four nets: xn y a vss sg13_lv_nmos"),
    (".subckt inv a y\n.ends\n.subckt cell a y\nx1 a inv\n.ends\n", "cell", "a",
     "instance of inv with 1 nets for 2 ports"),
])
def test_stage_outputs_of_a_wrong_cell_or_net_fail(text, cell, net, message):
    with pytest.raises(NetlistError, match=message):
        netlist.stage_outputs(netlist.subckts(text), cell, net)


@pytest.mark.parametrize("cell, pin, outputs", [
    # the NOR2 and NAND2 of the gate decoder, not their stack nodes
    ("sg13g2_IOPadTriOut16mA", "c2p", ["xcell.xgatedec.ngate_core",
                                       "xcell.xgatedec.pgate_core"]),
    # input inverter and latch pull-down of both level shifters
    ("sg13g2_IOPadOut4mA", "c2p", ["xcell.xgatelu.xngate_levelup.i_n",
                                   "xcell.xgatelu.xngate_levelup.lvld",
                                   "xcell.xgatelu.xpgate_levelup.i_n",
                                   "xcell.xgatelu.xpgate_levelup.lvld"]),
    ("sg13g2_IOPadIn", "pad", []),
])
def test_stage_outputs_of_kit_pins(kit_blocks, cell, pin, outputs):
    assert netlist.stage_outputs(kit_blocks, cell, pin) == outputs
