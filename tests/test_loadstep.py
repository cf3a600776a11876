# Tests of measure/loadstep.py

import numpy as np
import pytest

from conftest import NS, PERIOD, US, fails, grid, passes, sample

STEP = 3 * US
END = 33 * US
LEVEL = 1.8
COUT = 20e-6


def write(case, response, load=(0.010, 0.100), lead_slope_ma=0.0, name="loadstep.txt"):
    """A rippling output before the step, then response corners as (time after the step, deviation)."""
    ripple = [(instant + offset, LEVEL + level) for instant in np.arange(0.0, STEP, PERIOD)
              for offset, level in ((0.0, -0.002), (0.4 * PERIOD, 0.002))]
    after = [(STEP + instant, LEVEL + deviation) for instant, deviation in response]
    vout_points = ripple + [(STEP, LEVEL - 0.002)] + after + [(END, LEVEL + response[-1][1])]
    load_points = [(0.0, load[0]), (STEP, load[0]), (STEP + 100 * NS, load[1]), (END, load[1])]
    times = grid(vout_points, load_points, end=END)
    vout = sample(vout_points, times) + lead_slope_ma * 1e-3 / COUT * np.minimum(times - STEP, 0.0)
    columns = {"time": times, "vout": vout, "iload": sample(load_points, times)}
    case.write(name, columns)
    return columns


def response(*dips):
    """Dips of the given depths 4 us apart, then a 20 mV overshoot that peaks 15 us after the step."""
    corners = [(0.0, -0.002)]
    for n, depth in enumerate(dips):
        corners += [(2 * US + 4 * n * US, -depth), (4 * US + 4 * n * US, 0.0)]
    return corners + [(15 * US, 0.020), (20 * US, 0.0)]


@pytest.mark.parametrize("dips", [(0.025, 0.035), (0.035, 0.025)])
def test_known_answer(case, dips):
    write(case, response(*dips))
    found = passes(case.run("loadstep", "--step", "3e-6"))
    assert found["undershoot_mv"] == pytest.approx(35.0, abs=1e-3)

    # the overshoot leaves the 18 mV band last and comes back 15.5 us after the step
    assert found["settle_us"] == pytest.approx(15.0 + 5.0 * 2 / 20, abs=1e-3)


def test_evaluation_end(case):
    write(case, response(0.025))
    found = passes(case.run("loadstep", "--file", "loadstep.txt", "--step", "3e-6", "--end", "14e-6"))
    assert found["settle_us"] == pytest.approx(2.0 + 2.0 * 7 / 25, abs=1e-3)


def test_never_settles_fails(case):
    write(case, response(0.025) + [(25 * US, -0.030)])
    fails(case.run("loadstep", "--step", "3e-6"), "1 %")


@pytest.mark.parametrize("slope_ma", [0.6, -0.6])
def test_unsettled_lead_in_fails(case, slope_ma):
    write(case, response(0.025), lead_slope_ma=slope_ma)
    fails(case.run("loadstep", "--step", "3e-6"), "settled")


def test_small_drift_passes(case):
    write(case, response(0.025), lead_slope_ma=0.3)

    # the ramp ends at the step, so the level before it reads 15 uV low
    lead_mean_mv = -0.3e-3 / COUT * 1 * US * 1e3
    found = passes(case.run("loadstep", "--step", "3e-6"))
    assert found["undershoot_mv"] == pytest.approx(25.0 + lead_mean_mv, abs=1e-3)


def test_dead_circuit_fails(case):
    times = np.linspace(0.0, END, 3301)
    load = np.where(times < STEP, 0.010, 0.100)
    vout = LEVEL - np.cumsum(load) * (times[1] - times[0]) / COUT
    case.write("loadstep.txt", {"time": times, "vout": vout, "iload": load})
    fails(case.run("loadstep", "--step", "3e-6"), "settled")


@pytest.mark.parametrize("load", [(0.010, 0.010), (0.100, 0.010)])
def test_missing_step_fails(case, load):
    write(case, response(0.025), load=load)
    fails(case.run("loadstep", "--step", "3e-6"), "load step")


def test_missing_file_fails(case):
    fails(case.run("loadstep", "--step", "3e-6"), "loadstep.txt")


def test_missing_vector_fails(case):
    columns = write(case, response(0.025))
    del columns["iload"]
    case.write("loadstep.txt", columns)
    fails(case.run("loadstep", "--step", "3e-6"), "iload")


def test_garbled_line_fails(case):
    write(case, response(0.025))
    case.replace_line("loadstep.txt", 12, "1.0e-07 1.8")
    fails(case.run("loadstep", "--step", "3e-6"), "line 13")
