# Tests of measure/commutation.py

import numpy as np
import pytest

from conftest import NS, fails, passes

START = 500 * NS
HS_OFF = 790 * NS
LS_OFF = 530 * NS
TAP2 = 794 * NS
WINDOW = 40 * NS
LOGIC = 3.6
PEAK = 0.30
LEVEL_SEGMENT = 0.06
OUTSIDE = 0.5


def dip(time, at, depth):
    """A triangular dip of the ground, 2 ns wide, that starts 3 ns after an edge."""
    return -depth * np.clip(1.0 - np.abs(time - (at + 4 * NS)) / (1 * NS), 0.0, None)


def stage(time, hs_depth, ls_depth, hs_off=HS_OFF, level=LEVEL_SEGMENT, switches=True):
    """Vectors of one stage: logic falls, ground dips at each edge and a larger one outside."""
    hs_on = np.where((time > 300 * NS) & (time < 320 * NS), 0.0, LOGIC)
    hs_on = np.where(time >= hs_off, 0.0, hs_on) if switches else hs_on
    ls_on = np.where((time >= LS_OFF) & (time < 560 * NS), 0.0, LOGIC)
    tap2 = np.where(time >= hs_off + (TAP2 - HS_OFF), 0.0, LOGIC)
    # before START the ground moves by OUTSIDE, and the probe and the current differ from the
    # answer away from their instants, so a wrong window or instant shows
    vss = dip(time, hs_off, hs_depth) + dip(time, LS_OFF, ls_depth) + dip(time, 100 * NS, OUTSIDE)
    il = 0.1 + (PEAK - 0.1) * np.clip(1.0 - np.abs(time - hs_off - 2 * NS) / (100 * NS), 0.0, None)
    probe = level * (1.0 + (time - (hs_off + (TAP2 - HS_OFF))) / (10 * NS))
    return {"vss": vss, "il": il, "hs_on": hs_on, "ls_on": ls_on, "tap2": tap2, "probe": probe}


def write(case, product, reference, name="commutation.txt", drop=None):
    time = np.linspace(0.0, 1000 * NS, 20001)
    columns = {"time": time}
    for suffix, vectors in (("p", product), ("r", reference)):
        for key, values in vectors.items():
            columns[f"{key}_{suffix}"] = values
    if drop:
        del columns[drop]
    case.write(name, columns)
    return time


ARGUMENTS = ("--start", "500e-9")


@pytest.mark.parametrize("order", ["smaller_product", "larger_product"])
def test_known_ratios(case, order):
    time = np.linspace(0.0, 1000 * NS, 20001)
    small, large = (0.2, 0.1), (0.3, 0.2)
    first, second = (small, large) if order == "smaller_product" else (large, small)
    write(case, stage(time, *first), stage(time, *second))
    figures = passes(case.run("commutation", *ARGUMENTS))
    assert figures["hs_bounce_mv"] == pytest.approx(1e3 * first[0], rel=0.01)
    assert figures["hs_reference_mv"] == pytest.approx(1e3 * second[0], rel=0.01)
    assert figures["ls_bounce_mv"] == pytest.approx(1e3 * first[1], rel=0.01)
    assert figures["ls_reference_mv"] == pytest.approx(1e3 * second[1], rel=0.01)
    assert figures["hs_ratio_pct"] == pytest.approx(100 * first[0] / second[0], rel=0.01)
    assert figures["ls_ratio_pct"] == pytest.approx(100 * first[1] / second[1], rel=0.01)
    assert figures["peak_a"] == pytest.approx(PEAK, rel=0.01)
    assert figures["level_a"] == pytest.approx(5 * LEVEL_SEGMENT, rel=0.01)
    assert figures["level_pct"] == pytest.approx(100 * 5 * LEVEL_SEGMENT / PEAK, rel=0.01)


def test_level_is_the_products(case):
    """The level and peak are the product's, not the reference's."""
    time = np.linspace(0.0, 1000 * NS, 20001)
    write(case, stage(time, 0.2, 0.1, level=0.04), stage(time, 0.3, 0.2, level=0.08))
    figures = passes(case.run("commutation", *ARGUMENTS))
    assert figures["level_a"] == pytest.approx(0.2, rel=0.01)


def test_still_ground_fails(case):
    time = np.linspace(0.0, 1000 * NS, 20001)
    write(case, stage(time, 0.0, 0.1), stage(time, 0.3, 0.2))
    fails(case.run("commutation", *ARGUMENTS), "on-chip ground moves")


def test_stage_that_never_turns_off_fails(case):
    time = np.linspace(0.0, 1000 * NS, 20001)
    write(case, stage(time, 0.2, 0.1), stage(time, 0.3, 0.2, switches=False))
    fails(case.run("commutation", *ARGUMENTS), "HS_ON does not fall")


def test_window_past_the_data_fails(case):
    time = np.linspace(0.0, 1000 * NS, 20001)
    write(case, stage(time, 0.2, 0.1, hs_off=970 * NS), stage(time, 0.3, 0.2))
    fails(case.run("commutation", *ARGUMENTS), "window ends after the data")


def test_negative_level_fails(case):
    time = np.linspace(0.0, 1000 * NS, 20001)
    write(case, stage(time, 0.2, 0.1, level=-0.01), stage(time, 0.3, 0.2))
    fails(case.run("commutation", *ARGUMENTS), "level reads")


def test_missing_file_fails(case):
    fails(case.run("commutation", *ARGUMENTS), "cannot read")


def test_missing_vector_fails(case):
    time = np.linspace(0.0, 1000 * NS, 20001)
    write(case, stage(time, 0.2, 0.1), stage(time, 0.3, 0.2), drop="probe_r")
    fails(case.run("commutation", *ARGUMENTS), "missing vector")


def test_garbled_line_fails(case):
    time = np.linspace(0.0, 1000 * NS, 20001)
    write(case, stage(time, 0.2, 0.1), stage(time, 0.3, 0.2))
    case.replace_line("commutation.txt", 500, "7.0e-8 garbled")
    fails(case.run("commutation", *ARGUMENTS), "line 501")
