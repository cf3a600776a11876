# Tests of measure/loadstep.py

import numpy as np
import pytest

from conftest import NS, PERIOD, US, fails, grid, passes, sample

STEP = 3 * US
END = 33 * US
LEVEL = 1.8
COUT = 20e-6


def write(case, response, load=(0.010, 0.100), lead_slope_ma=0.0, name="loadstep.txt", ripple=0.002):
    """An output rippling by plus and minus ripple before the step, then response corners as
    (time after the step, deviation)."""
    lead = [(instant + offset, LEVEL + level) for instant in np.arange(0.0, STEP, PERIOD)
            for offset, level in ((0.0, -ripple), (0.4 * PERIOD, ripple))]
    after = [(STEP + instant, LEVEL + deviation) for instant, deviation in response]
    vout_points = lead + [(STEP, LEVEL - ripple)] + after + [(END, LEVEL + response[-1][1])]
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
    assert found["drift_ma"] == pytest.approx(0.3, abs=0.01)


def test_falling_drift_reads_negative(case):
    write(case, response(0.025), lead_slope_ma=-0.2)
    found = passes(case.run("loadstep", "--step", "3e-6"))
    assert found["drift_ma"] == pytest.approx(-0.2, abs=0.01)


def test_dead_circuit_fails(case):
    times = np.linspace(0.0, END, 3301)
    load = np.where(times < STEP, 0.010, 0.100)
    vout = LEVEL - np.cumsum(load) * (times[1] - times[0]) / COUT
    case.write("loadstep.txt", {"time": times, "vout": vout, "iload": load})
    fails(case.run("loadstep", "--step", "3e-6"), "settled")


@pytest.mark.parametrize("ripple", [0.0, 0.00005], ids=["flat", "under_0.2mv"])
def test_flat_output_fails(case, ripple):
    write(case, [(0.0, -ripple)] + response(0.025)[1:], ripple=ripple)
    fails(case.run("loadstep", "--step", "3e-6"), "flat")


@pytest.mark.parametrize("flat", [2, 5], ids=["first_period", "last_period"])
def test_one_flat_period_fails(case, flat):
    """Periods 2 to 5 form the lead-in. Each ripple starts and ends at the level, so that a flat
    period leaves the lead-in's halves at the same mean."""
    amplitudes = [0.0 if n == flat else 0.002 for n in range(6)]
    lead = [(n * PERIOD + offset, LEVEL + sign * amplitude) for n, amplitude in enumerate(amplitudes)
            for offset, sign in ((0.0, 0.0), (0.25 * PERIOD, 1.0), (0.75 * PERIOD, -1.0))]
    after = [(STEP + instant, LEVEL + deviation) for instant, deviation in [(0.0, 0.0)] + response(0.025)[1:]]
    vout_points = lead + after + [(END, LEVEL)]
    load_points = [(0.0, 0.010), (STEP, 0.010), (STEP + 100 * NS, 0.100), (END, 0.100)]
    times = grid(vout_points, load_points, end=END)
    columns = {"time": times, "vout": sample(vout_points, times), "iload": sample(load_points, times)}
    case.write("loadstep.txt", columns)
    fails(case.run("loadstep", "--step", "3e-6"), f"in the period from {flat * PERIOD:g} s")


def test_small_ripple_passes(case):
    write(case, [(0.0, -0.0002)] + response(0.025)[1:], ripple=0.0002)
    assert passes(case.run("loadstep", "--step", "3e-6"))["undershoot_mv"] == pytest.approx(25.0, abs=1e-3)


def test_stuck_output_fails(case):
    """An output that keeps its ripple through the step has not taken the load."""
    times = np.arange(0.0, END + PERIOD / 2, PERIOD / 4)
    vout = LEVEL + 0.002 * np.where(np.arange(times.size) % 2, 1.0, -1.0)
    load = np.where(times < STEP, 0.010, 0.100)
    case.write("loadstep.txt", {"time": times, "vout": vout, "iload": load})
    fails(case.run("loadstep", "--step", "3e-6"), "does not move with the load step")


def small_dip(depth):
    """A dip of depth below the ripple valley 1 us after the step, back to the level 1 us later."""
    return [(0.0, -0.002), (1 * US, -0.002 - depth), (2 * US, 0.0)]


@pytest.mark.parametrize("load,depth,moves", [
    ((0.010, 0.100), 0.0010, True),
    ((0.010, 0.100), 0.0005, False),
    ((0.010, 0.055), 0.0005, True),
    ((0.010, 0.055), 0.0002, False),
], ids=["90ma_1mv", "90ma_0.5mv", "45ma_0.5mv", "45ma_0.2mv"])
def test_least_response(case, load, depth, moves):
    """The step must pull the output rise / (pi fs C) below its ripple valley: 0.72 mV for 90 mA."""
    write(case, small_dip(depth), load=load)
    result = case.run("loadstep", "--step", "3e-6")
    if moves:
        assert passes(result)["undershoot_mv"] == pytest.approx(2.0 + depth * 1e3, abs=1e-3)
    else:
        fails(result, "does not move with the load step")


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
