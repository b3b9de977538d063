# ------------------------------------------------------------------------------
# test_kit.py                pin table, corners and worker count
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from clampcap.method import kit

TABLE = kit.ROOT / "config" / "pins.toml"


def table(tmp_path, text):
    path = tmp_path / "pins.toml"
    path.write_text(text)
    return path


def first_row(change):
    text = TABLE.read_text()
    head, _, rest = text.partition("\n[[pin]]\n")
    return head + "\n[[pin]]\n" + change(rest)


# ---- pin table ---------------------------------------------------------------

def test_committed_table_reads():
    pins = kit.load_pins()
    assert [p.key for p in pins if p.sample] == ["sg13g2_IOPadIn/pad",
                                                "sg13g2_IOPadOut4mA/c2p"]
    assert len(pins) == 12
    assert sum(len(p.states) for p in pins) == 21


def test_misspelt_key_fails(tmp_path):
    path = table(tmp_path, first_row(lambda r: r.replace("sample       =",
                                                         "sampel       =", 1)))
    with pytest.raises(kit.KitError, match="pin row 1: unknown key sampel"):
        kit.load_pins(path)


@pytest.mark.parametrize("line, message", [
    ('direction    = "input"\n', "key direction missing"),
    ('class        = "pad input"\n', "key class missing"),
    ('stage        = "xleveldown.padres_n"\n', "stage and stage_domain stand together"),
])
def test_missing_key_fails(tmp_path, line, message):
    path = table(tmp_path, first_row(lambda r: r.replace(line, "", 1)))
    with pytest.raises(kit.KitError, match=message):
        kit.load_pins(path)


def row_of(pin_key):
    """The committed table with one pin row picked out for a change."""
    text = TABLE.read_text()
    cell, pin = pin_key.split("/")
    rows = text.split("\n[[")
    for index, row in enumerate(rows):
        if f'cell         = "{cell}"' in row and f'pin          = "{pin}"' in row:
            return text, rows, index
    raise AssertionError(f"{pin_key} not in the table")


def changed(tmp_path, pin_key, old, new):
    text, rows, index = row_of(pin_key)
    assert old in rows[index], old
    rows[index] = rows[index].replace(old, new, 1)
    return table(tmp_path, "\n[[".join(rows))


@pytest.mark.parametrize("pin_key, old, new, message", [
    ("sg13g2_IOPadOut4mA/c2p", 'stage        = "xgatelu.xngate_levelup.i_n"\n'
     'stage_domain = "core"\n', "", "a core pin needs its first stage"),
    ("sg13g2_IOPadTriOut16mA/pad", 'three_state  = "c2p_en\'"\n', "",
     "a measured output needs three_state"),
    ("sg13g2_IOPadInOut4mA/pad", 'function     = "c2p"\n', "",
     "an inout pin needs a function"),
    ("sg13g2_IOPadOut4mA/c2p", 'direction    = "input"',
     'direction    = "input"\nfunction     = "pad"', "an input carries no function"),
    ("sg13g2_IOPadOut4mA/c2p", 'direction    = "input"', 'direction    = "in"',
     "direction 'in' is not one of"),
    ("sg13g2_IOPadTriOut16mA/c2p", 'direction    = "input"',
     'direction    = "input"\nthree_state  = "c2p_en\'"', "three_state on a pin that is not a pad"),
    ("sg13g2_IOPadTriOut16mA/pad", 'slew_index   = "sg13g2_IOPadIn/pad"',
     'slew_index   = "nokit_IOPadIn/pad"', "is not CELL/PIN"),
    ("sg13g2_IOPadTriOut16mA/pad", 'slew_index   = "sg13g2_IOPadIn/pad"',
     'slew_index   = "sg13g2_IOPadTriOut16mA/pad"', "names itself as slew_index"),
    ("sg13g2_IOPadTriOut16mA/c2p", "states       = [{c2p_en = 0}, {c2p_en = 1}]",
     "states       = [{c2p_en = 0}, {c2p_en = 0}]", "a state stands twice"),
])
def test_bad_pin_group_fails(tmp_path, pin_key, old, new, message):
    with pytest.raises(kit.KitError, match=message):
        kit.load_pins(changed(tmp_path, pin_key, old, new))


def test_output_row_checked(tmp_path):
    text = TABLE.read_text()
    without = text.replace('function     = "pad"\n', "", 1)
    with pytest.raises(kit.KitError, match="output row 1: key function missing"):
        kit.load_groups(table(tmp_path, without))
    twice = text + '\n[[output]]\ncell = "sg13g2_IOPadIn"\npin = "pad"\n' \
                   'domain = "pad"\nfunction = "c2p"\n'
    with pytest.raises(kit.KitError, match="sg13g2_IOPadIn/pad stands twice"):
        kit.load_groups(table(tmp_path, twice))


def test_groups_cover_every_signal_port():
    from clampcap.method import netlist
    groups = {(g.cell, g.pin) for g in kit.load_groups()}
    for cell in kit.CELLS:
        ports = netlist.subckt_ports(kit.io_netlist(), cell)
        signals = {p for p in ports if p not in kit.SUPPLY_PINS}
        assert {pin for c, pin in groups if c == cell} == signals, cell


@pytest.mark.parametrize("old, new, message", [
    ('cell         = "sg13g2_IOPadIn"', 'cell         = "nokit_IOPadIn"', "unknown cell"),
    ('class        = "pad input"', 'class        = "pad inptu"', "unknown class"),
    ('domain       = "pad"', 'domain       = "io"', "neither pad nor core"),
    ('states       = [{}]', 'states       = [{c2p = 2}]', "is not 0 or 1"),
    ('sample       = true', 'sample       = "yes"', "sample is not a bool"),
])
def test_bad_value_fails(tmp_path, old, new, message):
    path = table(tmp_path, first_row(lambda r: r.replace(old, new, 1)))
    with pytest.raises(kit.KitError, match=message):
        kit.load_pins(path)


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(kit.KitError, match="is not TOML"):
        kit.load_pins(table(tmp_path, "[[pin]\ncell = \n"))
    with pytest.raises(kit.KitError, match="does not read"):
        kit.load_pins(tmp_path / "none.toml")
    with pytest.raises(kit.KitError, match="no pin row"):
        kit.load_pins(table(tmp_path, "# empty\n"))


def test_pin_twice_fails(tmp_path):
    text = TABLE.read_text()
    row = "[[pin]]\n" + text.split("\n[[pin]]\n")[1].split("\n[[")[0]
    with pytest.raises(kit.KitError, match="stands twice"):
        kit.load_pins(table(tmp_path, text + "\n" + row))


# ---- corners -----------------------------------------------------------------

@pytest.mark.parametrize("name", ["", " typ_1p2V_3p3V_25C", "typ_1p2V_3p3V_25C ",
                                  "nokit"])
def test_bad_corner_names_the_value(name):
    with pytest.raises(kit.KitError, match=f"unknown corner {name!r}"):
        kit.corner(name)


def test_wrong_kit_name_fails():
    with pytest.raises(kit.KitError, match="kit nokit not found"):
        kit.kit_dir("nokit")


# ---- workers -----------------------------------------------------------------

def test_workers_count_the_cores_not_nproc():
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    script = "from clampcap.method import runner; print(runner.worker_count())"
    result = subprocess.run(["taskset", "-c", "0,1", sys.executable, "-c", script],
                            cwd=kit.ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "2"
    nproc = subprocess.run(["taskset", "-c", "0,1", "nproc"], env=environment,
                           capture_output=True, text=True)
    assert nproc.stdout.strip() == "1"


def test_makefile_does_not_ask_nproc():
    text = (kit.ROOT / "Makefile").read_text()
    assert "nproc)" not in text
