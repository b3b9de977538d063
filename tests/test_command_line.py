# ------------------------------------------------------------------------------
# test_command_line.py       bad input ends in one line, never a traceback
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

from clampcap.method import characterise, kit, runner
from sealed import seal

CORNER = kit.DEFAULT_CORNER


def one_line(result):
    """The stderr of a failed command: exactly one line, no traceback."""
    assert result.returncode not in (0, None), result.stdout
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert len(lines) == 1, result.stderr
    assert "Traceback" not in result.stderr
    return lines[0]


MODULES = {"characterise": "method.characterise", "records": "method.records",
           "staging": "method.staging", "liberty_writer": "liberty.writer",
           "gates": "verdict.gates", "report": "verdict.report"}


def command(module, *arguments, environment=None, folder=None):
    return subprocess.run([sys.executable, "-m", f"clampcap.{MODULES[module]}",
                           *map(str, arguments)],
                          cwd=folder or kit.ROOT, capture_output=True, text=True,
                          env=environment or dict(os.environ), timeout=300)


# ---- characterise ------------------------------------------------------------

@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_jobs_below_one_or_not_a_number_refused(jobs):
    line = one_line(command("characterise", "--jobs", jobs))
    assert "--jobs" in line and ("at least one" in line or "whole number" in line)


@pytest.mark.parametrize("corner", ["", " typ_1p2V_3p3V_25C", "nokit"])
def test_bad_corner_names_it(corner):
    for module in ("characterise", "records", "gates"):
        line = one_line(command(module, "--corner", corner))
        assert f"unknown corner {corner!r}" in line


def test_unknown_cell_refused():
    line = one_line(command("characterise", "--cells", "sg13g2_IOPadNothing"))
    assert "unknown cell sg13g2_IOPadNothing" in line


def test_ngspice_missing_from_path(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    environment = dict(os.environ, PATH=str(empty), CLAMPCAP_BUILD=str(tmp_path / "build"))
    line = one_line(command("characterise", environment=environment))
    assert line == "characterise: ngspice is not on PATH"


# ---- gates, report, writer ---------------------------------------------------

@pytest.mark.parametrize("name", ["none.lib", "folder"])
def test_unreadable_written_library(tmp_path, name):
    (tmp_path / "folder").mkdir()
    line = one_line(command("gates", "--corner", CORNER, "--written", tmp_path / name,
                            environment=dict(os.environ, CLAMPCAP_BUILD=str(tmp_path))))
    assert line.startswith("gates: written library ")
    assert line.endswith("not found" if name == "none.lib" else "is not a file")


def test_report_out_that_is_a_folder(tmp_path):
    line = one_line(command("report", "--out", tmp_path))
    assert "is a folder" in line


def test_writer_out_that_is_a_folder(tmp_path):
    line = one_line(command("liberty_writer", "header", "--corner", CORNER, "--out", tmp_path))
    assert line.startswith("liberty_writer: error: ") and str(tmp_path) in line


def test_writer_checks_the_records_beside_the_summary(tmp_path):
    summary = tmp_path / "records" / CORNER / "summary.csv"
    summary.parent.mkdir(parents=True)
    summary.write_text((kit.ROOT / "tests" / "cases" / "liberty_writer" / "summary.csv")
                       .read_text())
    seal(summary)
    line = one_line(command("liberty_writer", "cell", "--corner", CORNER, "--cell",
                            "sg13g2_IOPadIn", "--records", tmp_path / "records", "--out",
                            tmp_path / "x.cell"))
    assert "selection record" in line and not (tmp_path / "x.cell").exists()


# ---- help texts --------------------------------------------------------------

def options_without_help(text):
    """Option lines of an argparse help text that carry no help."""
    lines = text.splitlines()
    bare = []
    inside = False
    for number, line in enumerate(lines):
        if re.match(r"^(options|optional arguments|positional arguments):", line):
            inside = True
            continue
        if inside and line and not line.startswith(" "):
            inside = False
        match = re.match(r"^  (\S.*?)(\s{2,}\S.*)?$", line) if inside else None
        if not match or line.startswith("    "):
            continue
        following = lines[number + 1] if number + 1 < len(lines) else ""
        if match.group(2) is None and not re.match(r"^ {6,}\S", following):
            bare.append(match.group(1))
    return [name for name in bare if not name.startswith("-h, --help")]


@pytest.mark.parametrize("arguments", [
    ["characterise"], ["records"], ["gates"], ["report"], ["staging"],
    ["liberty_writer"], ["liberty_writer", "header"], ["liberty_writer", "cell"],
    ["liberty_writer", "merge"]])
def test_every_flag_has_help(arguments):
    result = command(arguments[0], *arguments[1:], "--help")
    assert result.returncode == 0, result.stderr
    assert options_without_help(result.stdout) == []


def test_help_check_finds_a_bare_flag():
    text = "usage: x\n\noptions:\n  -h, --help  show\n  --corner CORNER\n  --out OUT   file\n"
    assert options_without_help(text) == ["--corner CORNER"]


def test_zero_workers_refused_by_the_function_too():
    pins = characterise.select_pins(sample=True)
    with pytest.raises(runner.RunError, match="0 workers: at least one is needed"):
        characterise.characterise(kit.corner(CORNER), pins, jobs=0)
