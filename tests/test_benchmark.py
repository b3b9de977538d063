# ------------------------------------------------------------------------------
# test_benchmark.py          benchmark failures and its signoff reading
# ------------------------------------------------------------------------------

import importlib.util
import os
import stat

import pytest

from clampcap.method import kit

SPEC = importlib.util.spec_from_file_location("benchmark",
                                              kit.ROOT / "scripts" / "benchmark.py")
benchmark = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(benchmark)


def fake_signoff(folder, last_line):
    tool = folder / "signoff"
    tool.write_text(f"#!/bin/sh\necho 'signoff 1.6c'\necho '{last_line}'\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return folder


def test_signoff_seconds_read_from_its_report(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_signoff(tmp_path, 'SIGNOFF OPEN x')}:"
                               f"{os.environ['PATH']}")
    report = tmp_path / "report.json"
    report.write_text('{"checks": {"logic": {"seconds": 7.0}, "arcs": {"seconds": 10.5}}}')
    wall, verdict, seconds = benchmark.run_signoff(report=report)
    assert verdict == "SIGNOFF OPEN x"
    assert seconds == {"logic": 7.0, "arcs": 10.5}
    assert wall > 0


@pytest.mark.parametrize("text", ["", '{"checks": {"logic": {}}}', "{"])
def test_garbled_signoff_report_fails(tmp_path, monkeypatch, text):
    monkeypatch.setenv("PATH", f"{fake_signoff(tmp_path, 'SIGNOFF OPEN x')}:"
                               f"{os.environ['PATH']}")
    report = tmp_path / "report.json"
    report.write_text(text)
    with pytest.raises(benchmark.BenchmarkError, match="does not read"):
        benchmark.run_signoff(report=report)


def test_signoff_without_a_verdict_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{fake_signoff(tmp_path, 'crashed')}:{os.environ['PATH']}")
    with pytest.raises(benchmark.BenchmarkError, match="no verdict"):
        benchmark.run_signoff(report=tmp_path / "report.json")


def test_signoff_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(benchmark.BenchmarkError, match="not on PATH"):
        benchmark.run_signoff(report=tmp_path / "report.json")


@pytest.mark.parametrize("argv", [["--corners", "nokit"],
                                  ["--corners", "typ_1p2V_3p3V_25C", "nokit"]])
def test_bad_corner_is_one_line(capsys, argv):
    assert benchmark.main(argv) == 1
    assert capsys.readouterr().err.strip().count("\n") == 0
