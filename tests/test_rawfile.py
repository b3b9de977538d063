# ------------------------------------------------------------------------------
# test_rawfile.py            raw reader against closed-form decks
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from clampcap.method.rawfile import Plot, RawFileError, read_plot, read_raw

# The decks hold only ideal sources, resistors and capacitors, so each answer
# is a hand calculation; each writes one binary and one ASCII raw file of the
# same simulation.
CASES             = Path(__file__).resolve().parent / "cases" / "raw"

RAMP_CAPACITANCE  = 100e-15           # F
RAMP_SLOPE        = 1.0 / 1e-9        # V/s
RAMP_MIDDLE       = (0.3e-9, 0.9e-9)  # s, ramp runs 0.1 to 1.1 ns

STEP_VOLTAGE      = 1.0               # V
STEP_RESISTANCE   = 1e3               # Ohm
STEP_CAPACITANCE  = 1e-12             # F
STEP_TIMES        = (0.25e-9, 0.5e-9, 1e-9, 2e-9, 3e-9, 4.5e-9)

AC_RESISTANCE     = 1e3               # Ohm
AC_CAPACITANCE    = 1e-12             # F
AC_POINTS         = 41                # 10 a decade, 1 MHz to 10 GHz

TOLERANCE         = 1e-3              # relative, or of the full swing
FORMAT_TOLERANCE  = 1e-14             # binary against 16-digit ASCII


# ---- ngspice runs ------------------------------------------------------------

def run_deck(name, folder):
    shutil.copy(CASES / name, folder / name)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", name], cwd=folder,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def ramp_folder(tmp_path_factory):
    return run_deck("capacitor_ramp.sp", tmp_path_factory.mktemp("ramp"))


@pytest.fixture(scope="module")
def step_folder(tmp_path_factory):
    return run_deck("rc_step.sp", tmp_path_factory.mktemp("step"))


@pytest.fixture(scope="module")
def ac_folder(tmp_path_factory):
    return run_deck("rc_ac.sp", tmp_path_factory.mktemp("ac"))


def assert_formats_agree(binary, ascii):
    assert binary.plotname  == ascii.plotname
    assert binary.flags     == ascii.flags
    assert binary.points    == ascii.points
    assert binary.variables == ascii.variables
    for name in binary.variables:
        assert binary[name].dtype == ascii[name].dtype
        np.testing.assert_allclose(binary[name], ascii[name],
                                   rtol=FORMAT_TOLERANCE, atol=0, err_msg=name)


# ---- capacitor on a ramp -----------------------------------------------------

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ramp_current_is_c_dv_dt(ramp_folder, form):
    plot = read_plot(ramp_folder / f"ramp_{form}.raw", "Transient")
    assert plot.variables == ["time", "v(in)", "i(vramp)"]
    assert plot.flags == "real"
    time    = plot["time"]
    current = plot["I(VRAMP)"]
    assert time.dtype == np.float64 and len(time) == plot.points
    middle = (time > RAMP_MIDDLE[0]) & (time < RAMP_MIDDLE[1])
    assert np.count_nonzero(middle) > 100
    expected = -RAMP_CAPACITANCE * RAMP_SLOPE
    np.testing.assert_allclose(current[middle], expected, rtol=TOLERANCE)


def test_ramp_binary_and_ascii_agree(ramp_folder):
    assert_formats_agree(read_plot(ramp_folder / "ramp_binary.raw"),
                         read_plot(ramp_folder / "ramp_ascii.raw"))


# ---- resistor and capacitor step ---------------------------------------------

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_step_follows_exponential(step_folder, form):
    plot = read_plot(step_folder / f"step_{form}.raw", "Transient")
    time    = plot["time"]
    voltage = plot["v(out)"]
    current = plot["i(vstep)"]
    # a uic run stores its first point one step after t = 0
    assert 0.0 <= time[0] < 1e-12 and math.isclose(time[-1], 5e-9)
    time_constant = STEP_RESISTANCE * STEP_CAPACITANCE
    full_current  = STEP_VOLTAGE / STEP_RESISTANCE
    for instant in STEP_TIMES:
        rise = 1.0 - math.exp(-instant / time_constant)
        simulated = np.interp(instant, time, voltage)
        assert abs(simulated - STEP_VOLTAGE * rise) < TOLERANCE * STEP_VOLTAGE
        # source current leaves the + terminal into the resistor
        flowing = np.interp(instant, time, current)
        expected = -full_current * (1.0 - rise)
        assert abs(flowing - expected) < TOLERANCE * full_current


def test_step_binary_and_ascii_agree(step_folder):
    assert_formats_agree(read_plot(step_folder / "step_binary.raw"),
                         read_plot(step_folder / "step_ascii.raw"))


def test_complex_transient_keeps_real_time(step_folder):
    plot = read_plot(step_folder / "step_complex.raw")
    real = read_plot(step_folder / "step_binary.raw")
    assert plot.flags == "complex" and plot.is_complex
    assert plot["time"].dtype == np.float64
    np.testing.assert_array_equal(plot["time"], real["time"])
    assert plot["v(out)"].dtype == np.complex128
    np.testing.assert_array_equal(plot["v(out)"].real, real["v(out)"])
    assert not np.any(plot["v(out)"].imag)
    np.testing.assert_allclose(plot["quadrature"], 1j * real["v(out)"],
                               rtol=FORMAT_TOLERANCE, atol=0)


# ---- resistor and capacitor admittance ---------------------------------------

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac_current_is_series_admittance(ac_folder, form):
    plot = read_plot(ac_folder / f"ac_{form}.raw", "AC")
    assert plot.flags == "complex" and plot.points == AC_POINTS
    frequency = plot["frequency"]
    assert frequency.dtype == np.float64
    assert math.isclose(frequency[0], 1e6) and math.isclose(frequency[-1], 1e10)
    omega = 2 * math.pi * frequency
    admittance = 1.0 / (AC_RESISTANCE + 1.0 / (1j * omega * AC_CAPACITANCE))
    current = plot["i(vsource)"]
    assert current.dtype == np.complex128
    np.testing.assert_allclose(-current, admittance, rtol=1e-9, atol=0)
    # at 1 MHz (w R C)^2 = 4e-5, so Im(Y) / w is C within it
    assert (omega[0] * AC_RESISTANCE * AC_CAPACITANCE) ** 2 < TOLERANCE / 10
    capacitance = (-current[0]).imag / omega[0]
    assert abs(capacitance - AC_CAPACITANCE) < TOLERANCE * AC_CAPACITANCE


def test_ac_binary_and_ascii_agree(ac_folder):
    binary = read_raw(ac_folder / "ac_binary.raw")
    ascii  = read_raw(ac_folder / "ac_ascii.raw")
    assert len(binary) == len(ascii) == 2
    for one, other in zip(binary, ascii):
        assert_formats_agree(one, other)


# ---- several plots in one file -----------------------------------------------

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_appended_plots_in_file_order(ac_folder, form):
    path  = ac_folder / f"ac_{form}.raw"
    plots = read_raw(path)
    assert [p.plotname for p in plots] == ["AC Analysis", "Operating Point"]
    assert all(p.title == "* resistor and capacitor admittance for the raw "
               "reader" for p in plots)
    operating = read_plot(path, "operating")
    assert operating.points == 1 and operating.flags == "real"
    assert operating["v(middle)"][0] == 1.0
    assert operating["i(vsource)"][0] == 0.0
    assert read_plot(path, "AC").points == AC_POINTS


def test_read_plot_refuses_ambiguous_and_absent(ac_folder):
    path = ac_folder / "ac_binary.raw"
    with pytest.raises(RawFileError, match="2 plots where one was expected"):
        read_plot(path)
    with pytest.raises(RawFileError, match="2 plots whose name starts with ''"):
        read_plot(path, "")
    with pytest.raises(RawFileError, match="0 plots whose name starts with "
                       "'Transient': AC Analysis, Operating Point"):
        read_plot(path, "Transient")


def test_missing_vector_names_those_present(ramp_folder):
    plot = read_plot(ramp_folder / "ramp_binary.raw")
    assert isinstance(plot, Plot)
    assert "V(IN)" in plot and "v(out)" not in plot
    present = r"'v\(out\)'.*present: time, v\(in\), i\(vramp\)"
    with pytest.raises(KeyError, match=present):
        plot["v(out)"]


# ---- unreadable files --------------------------------------------------------

def header_end(data):
    return data.index(b"Binary:\n") + len(b"Binary:\n")


def edit(data, old, new):
    assert old in data
    return data.replace(old, new, 1)


def write(folder, name, data):
    path = folder / name
    path.write_bytes(data)
    return path


def raises(path, pattern):
    with pytest.raises(RawFileError, match=pattern) as caught:
        read_raw(path)
    assert str(path) in str(caught.value)
    return caught.value


def test_error_is_a_value_error():
    assert issubclass(RawFileError, ValueError)


def test_missing_and_empty_files(tmp_path):
    raises(tmp_path / "absent.raw", "not found")
    raises(write(tmp_path, "empty.raw", b""), "empty")
    raises(write(tmp_path, "blank.raw", b"\n\n"), "empty")


def test_binary_cut_short(ramp_folder, tmp_path):
    data = (ramp_folder / "ramp_binary.raw").read_bytes()
    assert len(read_raw(write(tmp_path, "whole.raw", data))) == 1
    raises(write(tmp_path, "byte.raw", data[:-1]), "truncated")
    raises(write(tmp_path, "half.raw", data[:len(data) // 2]), "truncated")
    raises(write(tmp_path, "bare.raw", data[:header_end(data)]), "truncated")
    raises(write(tmp_path, "header.raw", data[:header_end(data) - 3]),
           "header ends before")


def test_binary_extra_bytes(ramp_folder, tmp_path):
    data = (ramp_folder / "ramp_binary.raw").read_bytes()
    raises(write(tmp_path, "extra.raw", data + b"\0"),
           "1 bytes after plot 1 do not start a plot header")


def test_second_plot_cut_short(ac_folder, tmp_path):
    data = (ac_folder / "ac_binary.raw").read_bytes()
    raises(write(tmp_path, "second.raw", data[:-8]), "plot 2 is truncated")


def test_ascii_cut_short(ramp_folder, tmp_path):
    data = (ramp_folder / "ramp_ascii.raw").read_bytes()
    assert data.endswith(b"\n\n")
    # the final blank line holds no value
    assert len(read_raw(write(tmp_path, "blank.raw", data[:-1]))) == 1
    raises(write(tmp_path, "line.raw", data[:-2]), "no line end")
    raises(write(tmp_path, "half.raw", data[:len(data) // 2]), "truncated")
    points = read_plot(ramp_folder / "ramp_ascii.raw").points
    cut = data.rindex(b"\n %d\t" % (points - 1)) + 1
    raises(write(tmp_path, "point.raw", data[:cut]), "truncated")


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_point_count_against_data(ramp_folder, tmp_path, form):
    data   = (ramp_folder / f"ramp_{form}.raw").read_bytes()
    points = int(re.search(rb"No\. Points: *(\d+)", data).group(1))
    header = b"No. Points: %d" % points
    more   = edit(data, header, b"No. Points: %d" % (points + 1))
    fewer  = edit(data, header, b"No. Points: %d" % (points - 1))
    raises(write(tmp_path, "more.raw", more), "truncated")
    extra = "do not start a plot header" if form == "binary" else "extra data"
    raises(write(tmp_path, "fewer.raw", fewer), extra)
    raises(write(tmp_path, "zero.raw", edit(data, header, b"No. Points: 0")),
           "at least 1")


@pytest.mark.parametrize("old, new, pattern", [
    (b"No. Points: ",    b"No. Points: x",   "not a whole number"),
    (b"No. Variables: 3", b"No. Variables: three", "not a whole number"),
    (b"No. Points: ",    b"Points: ",        "unexpected header line"),
    (b"No. Variables: 3\n", b"",             "no 'no. variables'"),
    (b"Flags: real",     b"Flags: real sideways", "must be 'real' or"),
    (b"Flags: real",     b"Flags: real complex",  "must be 'real' or"),
    (b"Flags: real\n",   b"",                "no 'Flags' line"),
    (b"Plotname: Transient Analysis\n", b"", "no 'Plotname' line"),
    (b"No. Variables: 3", b"No. Variables: 2", "lists 3 variables"),
    (b"No. Variables: 3", b"No. Variables: 4", "lists 3 variables"),
    (b"\t1\tv(in)",      b"\t7\tv(in)",      "is not '1 name type'"),
    (b"\t2\ti(vramp)",   b"\t2\tv(in)",      "'v\\(in\\)' twice"),
    (b"Variables:\n",    b"",                "unexpected header line"),
    (b"Variables:\n\t0\ttime\ttime\n\t1\tv(in)\tvoltage\n"
     b"\t2\ti(vramp)\tcurrent\n", b"",        "no 'Variables:' line"),
    (b"Date:",           b"Date:\xff",       "non-ASCII header"),
])
def test_garbled_header(ramp_folder, tmp_path, old, new, pattern):
    data = (ramp_folder / "ramp_binary.raw").read_bytes()
    raises(write(tmp_path, "garbled.raw", edit(data, old, new)), pattern)


def test_unpadded_flag(ramp_folder, tmp_path):
    data = (ramp_folder / "ramp_binary.raw").read_bytes()
    unpadded = edit(data, b"Flags: real", b"Flags: real unpadded")
    plot = read_plot(write(tmp_path, "unpadded.raw", unpadded))
    assert plot.flags == "real unpadded"
    short = edit(unpadded, b"\ti(vramp)\tcurrent",
                 b"\ti(vramp)\tcurrent dims=3")
    raises(write(tmp_path, "short.raw", short), "own length in an unpadded")


# ---- values ------------------------------------------------------------------

def replace_ascii_value(data, point, column, text, count=3):
    head, values = data.split(b"Values:\n", 1)
    lines = values.split(b"\n")
    line  = point * (count + 1) + column
    lines[line] = lines[line].rpartition(b"\t")[0] + b"\t" + text
    return head + b"Values:\n" + b"\n".join(lines)


def test_ascii_value_editor_finds_point(ramp_folder):
    data  = (ramp_folder / "ramp_ascii.raw").read_bytes()
    plot  = read_plot(ramp_folder / "ramp_ascii.raw")
    value = plot["v(in)"][700]
    assert value != 0.0
    edited = replace_ascii_value(data, 700, 1, b"%.15e" % value)
    assert edited == data


def test_ascii_nan_passes_and_word_fails(ramp_folder, tmp_path):
    data = (ramp_folder / "ramp_ascii.raw").read_bytes()
    plot = read_plot(write(tmp_path, "nan.raw",
                           replace_ascii_value(data, 700, 2, b"nan")))
    assert np.isnan(plot["i(vramp)"][700])
    assert np.count_nonzero(np.isnan(plot["i(vramp)"])) == 1
    error = raises(write(tmp_path, "word.raw",
                         replace_ascii_value(data, 700, 2, b"volts")),
                   r"point 700 of 'i\(vramp\)': 'volts' is not a number")
    assert "volts" in str(error)
    raises(write(tmp_path, "index.raw", edit(data, b"\n 700\t", b"\n 7OO\t")),
           "indices do not run 0 to")


def test_ascii_complex_value_needs_both_parts(ac_folder, tmp_path):
    data = (ac_folder / "ac_ascii.raw").read_bytes()
    head, values = data.split(b"Values:\n", 1)
    start = values.index(b"\n\t") + 2
    end   = values.index(b"\n", start)
    real  = values[start:end].split(b",")[0]
    edited = head + b"Values:\n" + values[:start] + real + values[end:]
    raises(write(tmp_path, "half.raw", edited),
           r"point 0 of 'v\(middle\)': .* is not a complex 're,im' number")


def test_binary_nan_passes(ramp_folder, tmp_path):
    data   = bytearray((ramp_folder / "ramp_binary.raw").read_bytes())
    offset = header_end(bytes(data)) + 8 * (700 * 3 + 2)
    data[offset:offset + 8] = struct.pack("<d", math.nan)
    plot = read_plot(write(tmp_path, "nan.raw", bytes(data)))
    assert np.isnan(plot["i(vramp)"][700])
    assert np.count_nonzero(np.isnan(plot["i(vramp)"])) == 1
