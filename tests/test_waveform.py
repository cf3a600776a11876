# Tests of measure/waveform.py

import numpy as np
import pytest

import waveform
from conftest import NS, PERIOD, VIN, clock_points, grid, sample
from waveform import MeasureError

HEADER = "time             clk              vout            \n"


def write_rows(case, rows, header=HEADER, name="data.txt"):
    with open(case.path(name), "w") as stream:
        stream.write(header)
        stream.writelines(rows)
    return case.path(name)


def good_rows(count=20):
    return [f" {k * 1e-9: .8e}  {3.6 * (k % 2): .8e}  {1.8: .8e}\n" for k in range(count)]


def test_reads_columns(case):
    columns = waveform.load(write_rows(case, good_rows()), ["vout"])
    assert sorted(columns) == ["time", "vout"]
    assert columns["time"][3] == pytest.approx(3e-9)
    assert np.all(columns["vout"] == 1.8)


@pytest.mark.parametrize("text,words", [
    (" 5.0e-09  abc  1.8\n", "line 7 holds 'abc'"),
    (" 5.0e-09  3.6\n", "line 7 has 2 fields"),
    (" 5.0e-09  3.6  1.8  0.0\n", "line 7 has 4 fields"),
    (" 5.0e-09  3.6  1.8e\n", "line 7 holds '1.8e'"),
    (" 5.0e-09  3.6  \x00\xff\n", "line 7"),
], ids=["word", "short", "long", "cut_number", "binary"])
def test_garbled_line(case, text, words):
    rows = good_rows()
    rows[5] = text
    with pytest.raises(MeasureError, match=words):
        waveform.load(write_rows(case, rows), ["vout"])


def test_truncated_last_line(case):
    rows = good_rows()
    rows[-1] = rows[-1][:14]
    with pytest.raises(MeasureError, match="line 21"):
        waveform.load(write_rows(case, rows), ["vout"])


def test_not_a_number_in_a_used_vector(case):
    rows = good_rows()
    rows[8] = " 8.0e-09  0.0  nan\n"
    with pytest.raises(MeasureError, match="vout is not a finite number on line 10"):
        waveform.load(write_rows(case, rows), ["vout"])


def test_time_runs_backwards(case):
    rows = good_rows()
    rows[4], rows[5] = rows[5], rows[4]
    with pytest.raises(MeasureError, match="backwards on line 7"):
        waveform.load(write_rows(case, rows), ["vout"])


@pytest.mark.parametrize("header,words", [
    ("clk time vout\n", "starting with time"),
    ("time clk clk\n", "twice"),
    ("time clk v(vout)\n", "missing vector"),
    ("", "starting with time"),
], ids=["time_second", "repeated", "spice_name", "empty"])
def test_bad_header(case, header, words):
    with pytest.raises(MeasureError, match=words):
        waveform.load(write_rows(case, good_rows() if header else [], header=header), ["vout"])


def test_header_alone(case):
    with pytest.raises(MeasureError, match="fewer than two rows"):
        waveform.load(write_rows(case, []), ["vout"])


def test_missing_file(case):
    with pytest.raises(MeasureError, match="cannot read"):
        waveform.load(case.path("absent.txt"), ["vout"])


def test_clock_edges_at_mid_swing():
    edges = 100 * NS + PERIOD * np.arange(4)
    points = clock_points(edges, 2100 * NS)
    times = grid(points, end=2100 * NS)
    clock = 0.4 + sample(points, times) * (VIN - 0.4) / VIN
    assert waveform.clock_edges(times, clock) == pytest.approx(edges, abs=1e-15)


def test_stuck_clock_fails():
    times = np.linspace(0.0, 2e-6, 2001)
    with pytest.raises(MeasureError, match="swings"):
        waveform.clock_edges(times, 0.003 * np.sin(2 * np.pi * times / PERIOD))


def test_missing_edges():
    edges = np.array([0.0, 1.0, 2.0, 4.0, 5.0, 8.0])
    assert waveform.missing_edges(edges, 0.0, 8.4) == 1 + 2
    assert waveform.missing_edges(edges, -1.6, 10.6) == 1 + 2 + 1 + 2


def test_print_refuses_a_broken_figure(capsys):
    with pytest.raises(MeasureError, match="ratio_pct"):
        waveform.print_figures({"min_ns": 1.0, "ratio_pct": float("nan")})
    assert capsys.readouterr().out == ""


def test_crossings_interpolate():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 2.0])
    assert waveform.crossings(times, values, 0.5, rising=True) == pytest.approx([0.5, 2.25])
    assert waveform.crossings(times, values, 0.5, rising=False) == pytest.approx([1.5])
