# ------------------------------------------------------------------------------
# test_kit.py                pin table, corners and worker count
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from clampcap import kit

TABLE = kit.ROOT / "config" / "pins.toml"


def table(tmp_path, text):
    path = tmp_path / "pins.toml"
    path.write_text(text)
    return path


def first_row(change):
    text = TABLE.read_text()
    head, _, rest = text.partition("[[pin]]")
    return head + "[[pin]]" + change(rest)


# ---- pin table ---------------------------------------------------------------

def test_committed_table_reads():
    pins = kit.load_pins()
    assert [p.key for p in pins if p.sample] == ["sg13g2_IOPadIn/pad",
                                                "sg13g2_IOPadOut4mA/c2p"]


def test_misspelt_key_fails(tmp_path):
    path = table(tmp_path, first_row(lambda r: r.replace("sample       =",
                                                         "sampel       =", 1)))
    with pytest.raises(kit.KitError, match="pin row 1: unknown key sampel"):
        kit.load_pins(path)


def test_missing_key_fails(tmp_path):
    path = table(tmp_path, first_row(lambda r: r.replace('stage        = "xleveldown.padres_n"\n',
                                                         "", 1)))
    with pytest.raises(kit.KitError, match="key stage missing"):
        kit.load_pins(path)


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
    row = "[[pin]]" + text.split("[[pin]]")[1]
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


# ---- workers (design review R19) ---------------------------------------------

def test_workers_count_the_cores_not_nproc():
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    script = "from clampcap import kit; print(kit.worker_count())"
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
