# Tests of measure/efficiency.py

import numpy as np
import pytest

from conftest import NS, PERIOD, clock_points, fails, grid, passes, sample

CYCLES = 8
FIRST = 100 * NS
EDGES = FIRST + PERIOD * np.arange(CYCLES + 1)
END = EDGES[-1] + 300 * NS
START = EDGES[0] + 300 * NS
WINDOW = (EDGES[1], EDGES[-1])
LENGTH = WINDOW[1] - WINDOW[0]

TARGET = 1.8
CIN, COUT, CDECAP, INDUCTANCE = 10e-6, 20e-6, 300e-12, 1e-6
ARGUMENTS = ["--start", f"{START:.10e}", "--target", "1.8", "--cin", "10e-6", "--cout", "20e-6",
             "--cdecap", "300e-12", "--inductance", "1e-6"]

LOAD = 0.1
BATTERY_HIGH, BATTERY_LOW, BATTERY_SPLIT = 0.16, 0.005, 175 * NS
EDGE = 1e-12

# the lossless ripple from 3.6 V to 1.81 V is 450 mA
IL_RIPPLE = 0.45


def pulses(high, low, split):
    """Corners of a current that is high for split after every CLK edge and low otherwise."""
    points = [(0.0, low)]
    for instant in EDGES:
        points += [(instant, low), (instant + EDGE, high), (instant + split, high), (instant + split + EDGE, low)]
    return points + [(END, low)]


def bench(vout_level=1.81, vout_slope_ma=0.3, vcin_rise=2e-3, il_rise=-0.1, vdecap_rise=0.05,
          il_ripple=IL_RIPPLE, il_offset=0.0):
    """Steady-state columns whose stored energies change linearly over the run.

    The inductor current ripples by il_ripple and, over the window, carries the load and the
    output capacitor's drift current plus il_offset.
    """
    ramp = lambda rise: rise / (EDGES[-1] - EDGES[0])
    battery = pulses(BATTERY_HIGH, BATTERY_LOW, BATTERY_SPLIT)
    avin = pulses(500e-6, 300e-6, 50 * NS)
    ripple = [(0.0, -0.004)] + [(instant + offset, level) for instant in EDGES
                                for offset, level in ((0.0, -0.004), (PERIOD / 2, 0.004))] + [(END, 0.0)]

    # centre the triangle so that it balances the charge on the output over the window
    il_mean = LOAD + vout_slope_ma * 1e-3 + il_offset - ramp(il_rise) * (0.5 * sum(WINDOW) - EDGES[0])
    valley, peak = il_mean - 0.5 * il_ripple, il_mean + 0.5 * il_ripple
    inductor = [(0.0, valley)] + [(instant + offset, level) for instant in EDGES
                                  for offset, level in ((0.0, valley), (0.6 * PERIOD, peak))] + [(END, valley)]
    clock = clock_points(EDGES, END)
    times = grid(battery, avin, ripple, inductor, clock, end=END)

    # lay linear drifts over the periodic parts
    elapsed = times - EDGES[0]
    vcin_slope = ramp(vcin_rise)
    vcin = 3.6 + vcin_slope * elapsed
    power = 3.6 * sample(battery, times)
    return {
        "time": times,
        "clk": sample(clock, times),
        "vout": vout_level + vout_slope_ma * 1e-3 / COUT * elapsed + sample(ripple, times),
        "iload": np.full(times.size, LOAD),
        "vcin": vcin,
        "ibat": power / vcin + CIN * vcin_slope,
        "vdecap": 3.6 + ramp(vdecap_rise) * elapsed,
        "il": sample(inductor, times) + ramp(il_rise) * elapsed,
        "iavin": sample(avin, times),
    }


def expected(columns):
    """Figures from closed forms of the synthetic signals over the whole-cycle window."""
    at = lambda name, instant: float(np.interp(instant, columns["time"], columns[name]))
    vout_start, vout_end = at("vout", WINDOW[0]), at("vout", WINDOW[1])

    # the ripple sits at its -4 mV valley on every edge and averages to zero
    vout_mean = 0.5 * (vout_start + vout_end) + 0.004
    energy_out = LOAD * vout_mean * LENGTH
    converter_in = 3.6 * (BATTERY_HIGH * BATTERY_SPLIT + BATTERY_LOW * (PERIOD - BATTERY_SPLIT)) * (CYCLES - 1)

    # the battery also charges the input capacitor, which the script must take back out
    battery_in = converter_in + 0.5 * CIN * (at("vcin", WINDOW[1]) ** 2 - at("vcin", WINDOW[0]) ** 2)
    stored = sum(0.5 * value * (at(name, WINDOW[1]) ** 2 - at(name, WINDOW[0]) ** 2)
                 for name, value in (("vcin", CIN), ("vout", COUT), ("vdecap", CDECAP), ("il", INDUCTANCE)))
    figures = {
        "vout_err_pct": 100 * (vout_mean - TARGET) / TARGET,
        "eff_pct": 100 * energy_out / (battery_in - stored),
        "iq_ua": 1e6 * (500e-6 * 50 * NS + 300e-6 * (PERIOD - 50 * NS)) / PERIOD,
        "drift_ma": COUT * (vout_end - vout_start) / LENGTH * 1e3,
    }
    return figures, 100 * energy_out / battery_in


def test_known_answer(case):
    columns = bench()
    case.write("steady.txt", columns)
    found = passes(case.run("efficiency", *ARGUMENTS))
    answer, uncorrected = expected(columns)
    assert 84.0 < answer["eff_pct"] < 88.0
    assert answer["eff_pct"] - uncorrected > 5.0
    assert answer["vout_err_pct"] == pytest.approx(0.557, abs=1e-3)
    for name, value in answer.items():
        assert found[name] == pytest.approx(value, rel=1e-5, abs=1e-6), name


@pytest.mark.parametrize("slope_ma", [0.6, -0.6])
def test_unsettled_output_fails(case, slope_ma):
    case.write("steady.txt", bench(vout_slope_ma=slope_ma))
    fails(case.run("efficiency", *ARGUMENTS), "settled")


def test_dead_circuit_fails(case):
    columns = bench()
    columns["ibat"] = np.zeros(columns["time"].size)
    columns["il"] = np.zeros(columns["time"].size)
    columns["vout"] = 1.8 - LOAD / COUT * columns["time"]
    case.write("steady.txt", columns)
    fails(case.run("efficiency", *ARGUMENTS), "settled")


@pytest.mark.parametrize("il_ripple", [0.25, 0.20, 0.0], ids=["above_half", "under_half", "flat"])
def test_inductor_ripple(case, il_ripple):
    """The ripple must reach half of the lossless 450 mA in every cycle."""
    columns = bench(il_ripple=il_ripple)
    case.write("steady.txt", columns)
    result = case.run("efficiency", *ARGUMENTS)
    if il_ripple > 0.225:
        assert passes(result)["eff_pct"] == pytest.approx(expected(columns)[0]["eff_pct"], rel=1e-5)
    else:
        fails(result, "does not switch")


@pytest.mark.parametrize("cycle", [1, 4, 7], ids=["first", "middle", "last"])
def test_one_flat_cycle_fails(case, cycle):
    columns = bench()
    bounds = EDGES[cycle:cycle + 2]
    inside = (columns["time"] >= bounds[0]) & (columns["time"] <= bounds[1])
    ends = np.interp(bounds, columns["time"], columns["il"])
    columns["il"][inside] = np.interp(columns["time"][inside], bounds, ends)
    case.write("steady.txt", columns)
    fails(case.run("efficiency", *ARGUMENTS), f"in the cycle at {bounds[0]:g} s")


@pytest.mark.parametrize("offset_ma,carries", [(0.5, True), (-0.5, True), (1.5, False), (-1.5, False)])
def test_inductor_carries_the_load(case, offset_ma, carries):
    columns = bench(il_offset=offset_ma * 1e-3)
    case.write("steady.txt", columns)
    result = case.run("efficiency", *ARGUMENTS)
    if carries:
        assert passes(result)["eff_pct"] == pytest.approx(expected(columns)[0]["eff_pct"], rel=1e-5)
        assert f"unaccounted {offset_ma:.4f} mA" in result.stderr
    else:
        fails(result, "does not carry the load")


def test_held_output_fails(case):
    """A switching stage that brings no current while the output is held at its target."""
    columns = bench(vout_slope_ma=0.0, il_offset=-LOAD)
    case.write("steady.txt", columns)
    fails(case.run("efficiency", *ARGUMENTS), "does not carry the load")


def test_stuck_output_fails(case):
    """No switching, the output held at its target and the battery feeding the controller alone."""
    columns = bench(vout_slope_ma=0.0, il_rise=0.0, il_ripple=0.0, il_offset=-LOAD)
    columns["vout"] = np.full(columns["time"].size, TARGET)
    columns["ibat"] = columns["iavin"].copy()
    case.write("steady.txt", columns)
    fails(case.run("efficiency", *ARGUMENTS), "does not switch")


def test_more_out_than_in_fails(case):
    columns = bench()
    columns["ibat"] = 0.5 * columns["ibat"]
    case.write("steady.txt", columns)
    fails(case.run("efficiency", *ARGUMENTS), "held by something else")


def test_reversed_battery_current_fails(case):
    columns = bench()
    columns["ibat"] = -columns["ibat"]
    case.write("steady.txt", columns)
    fails(case.run("efficiency", *ARGUMENTS), "battery")


def test_missing_file_fails(case):
    fails(case.run("efficiency", *ARGUMENTS, "--file", "steady_1v8.txt"), "steady_1v8.txt")


def test_missing_vector_fails(case):
    columns = bench()
    del columns["iavin"]
    case.write("steady.txt", columns)
    fails(case.run("efficiency", *ARGUMENTS), "iavin")


def test_garbled_line_fails(case):
    case.write("steady.txt", bench())
    case.replace_line("steady.txt", 30, "4.0e-07 3.6 1.81 0.1 3.6 0.06 3.6 0.1 nan(ind)")
    fails(case.run("efficiency", *ARGUMENTS), "line 31")
