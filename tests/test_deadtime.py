# Tests of measure/deadtime.py

import numpy as np
import pytest

from conftest import NS, PERIOD, converter, fails, passes, staggered

CYCLES = 4
LS_TO_HS = [2.0, 1.6, 2.2, 1.9]
HS_TO_LS = [2.8, 3.1, 2.4, 2.6]
HS_OFF_BOUNCE = [0.040, 0.055, 0.030, 0.045]
LS_OFF_BOUNCE = [0.020, 0.025, 0.035, 0.015]
INDUCTOR_SLOPE = 1e6
RANGES = ("1v8", "1v0")


def stage(ls_to_hs, hs_to_ls, cycles=CYCLES, **options):
    """Columns of one stage, and its CLK edges."""
    schedule, edges = staggered(cycles, ls_to_hs=[value * NS for value in ls_to_hs],
                                hs_to_ls=[value * NS for value in hs_to_ls], **options)

    # place one bump beside every edge and a larger one away from them all
    ground = []
    for n in range(cycles):
        ls_off = edges[n] + 5 * NS
        hs_off = ls_off + 4 * NS + ls_to_hs[n] * NS + 240 * NS
        ground += [(ls_off + 3 * NS, LS_OFF_BOUNCE[n]), (hs_off + 3 * NS, HS_OFF_BOUNCE[n]),
                   (edges[n] + 150 * NS, 0.200)]
    columns = converter(schedule, edges[-1], ground=ground)
    del columns["clk"]
    columns["il"] = INDUCTOR_SLOPE * columns["time"]
    return columns, edges


def add_blip(columns, name, center, peak, slope=1.0 / NS):
    """Raise the gate drive of one device by a triangle of the given peak around center."""
    half = peak / slope
    corners = np.array([center - half, center, center + half])
    times = np.union1d(columns["time"], corners)
    resampled = {key: np.interp(times, columns["time"], values) for key, values in columns.items()}
    resampled["time"] = times
    bump = np.interp(times, corners, [0.0, peak, 0.0], left=0.0, right=0.0)
    resampled[name] += -bump if name.startswith("hs") else bump
    return resampled


def merge(stages):
    """One wrdata table holding every range's columns on a shared time grid."""
    times = np.unique(np.concatenate([columns["time"] for columns in stages.values()]))
    merged = {"time": times}
    for label, columns in stages.items():
        for name, values in columns.items():
            if name != "time":
                merged[f"{name}_{label}"] = np.interp(times, columns["time"], values)
    return merged


def write(case, ls_to_hs, hs_to_ls, other=None, name="deadtime.txt", **options):
    """Write both ranges, the 1.0 V one 0.5 ns slower in every hand-over unless other is given."""
    first, edges = stage(ls_to_hs, hs_to_ls, **options)
    if other is None:
        other = stage([value + 0.5 for value in ls_to_hs], [value + 0.5 for value in hs_to_ls])
    columns = merge({"1v8": first, "1v0": other[0]})
    case.write(name, columns)
    return columns, edges


def printed(result, name):
    return [float(line.split("=")[1]) for line in result.stdout.splitlines()
            if line.split("=")[0].strip() == name]


@pytest.mark.parametrize("order", ["as_listed", "swapped"])
def test_known_answer(case, order):
    ls_to_hs, hs_to_ls = (LS_TO_HS, HS_TO_LS) if order == "as_listed" else (HS_TO_LS, LS_TO_HS)
    write(case, ls_to_hs, hs_to_ls)
    result = case.run("deadtime")
    found = passes(result)
    assert found["ls_to_hs_ns_1v8"] == pytest.approx(min(ls_to_hs), abs=1e-3)
    assert found["hs_to_ls_ns_1v8"] == pytest.approx(min(hs_to_ls), abs=1e-3)
    assert found["ls_to_hs_ns_1v0"] == pytest.approx(min(ls_to_hs) + 0.5, abs=1e-3)
    assert found["hs_to_ls_ns_1v0"] == pytest.approx(min(hs_to_ls) + 0.5, abs=1e-3)
    assert printed(result, "min_ns") == pytest.approx([1.6, 2.1], abs=1e-3)
    assert found["bounce_hs_off_mv_1v8"] == pytest.approx(55.0, abs=0.01)
    assert found["bounce_ls_off_mv_1v8"] == pytest.approx(35.0, abs=0.01)

    # read the inductor current, a ramp here, at the worst LS to HS hand-over
    _, edges = staggered(CYCLES)
    worst = int(np.argmin(ls_to_hs))
    first_on = edges[worst] + 9 * NS + ls_to_hs[worst] * NS
    assert found["il_ls_to_hs_ma_1v8"] == pytest.approx(INDUCTOR_SLOPE * first_on * 1e3, rel=1e-6)


def test_one_range(case):
    first, _ = stage(LS_TO_HS, HS_TO_LS)
    case.write("deadtime.txt", merge({"low": first}))
    result = case.run("deadtime", "--ranges", "low")
    found = passes(result)
    assert printed(result, "min_ns") == pytest.approx([1.6], abs=1e-3)
    assert found["hs_to_ls_ns_low"] == pytest.approx(2.4, abs=1e-3)


def test_overlap_fails(case):
    write(case, LS_TO_HS, [2.8, -0.8, 2.4, 2.6])
    fails(case.run("deadtime"), "shoot-through")


def test_blip_inside_on_time_fails(case):
    # a high-side drive above 0.5 V for 0.3 ns in the middle of a low-side on-time
    first, edges = stage(LS_TO_HS, HS_TO_LS)
    first = add_blip(first, "hs1", edges[2] - 100 * NS, 0.65)
    case.write("deadtime.txt", merge({"1v8": first, "1v0": stage(LS_TO_HS, HS_TO_LS)[0]}))
    fails(case.run("deadtime"), "range 1v8: shoot-through: LS to HS dead time -0.300 ns")


def test_blip_below_on_level_passes(case):
    first, edges = stage(LS_TO_HS, HS_TO_LS)
    first = add_blip(first, "hs1", edges[2] - 100 * NS, 0.45)
    case.write("deadtime.txt", merge({"1v8": first, "1v0": stage(LS_TO_HS, HS_TO_LS)[0]}))
    found = passes(case.run("deadtime"))
    assert found["ls_to_hs_ns_1v8"] == pytest.approx(1.6, abs=1e-3)


def test_zero_dead_time_fails(case):
    write(case, LS_TO_HS, HS_TO_LS, other=stage([2.0, 0.0, 2.2, 1.9], HS_TO_LS))
    fails(case.run("deadtime"), "range 1v0: shoot-through: LS to HS")


def test_short_dead_time_passes(case):
    write(case, [2.0, 0.01, 2.2, 1.9], HS_TO_LS)
    found = passes(case.run("deadtime"))
    assert found["ls_to_hs_ns_1v8"] == pytest.approx(0.01, abs=1e-4)


def test_window_start(case):
    _, edges = write(case, [0.5, 1.6, 2.2, 1.9], [0.7, 3.1, 2.4, 2.6])
    found = passes(case.run("deadtime", "--start", f"{edges[1] - 20 * NS:.10e}"))
    assert found["ls_to_hs_ns_1v8"] == pytest.approx(1.6, abs=1e-3)
    assert found["hs_to_ls_ns_1v8"] == pytest.approx(2.4, abs=1e-3)


def test_stuck_high_side_fails(case):
    write(case, LS_TO_HS, HS_TO_LS,
          overrides={("hs", 2, CYCLES - 1): (100 * NS + (CYCLES - 1) * PERIOD + 20 * NS, None)})
    fails(case.run("deadtime"), "stay on")


def test_dead_circuit_fails(case):
    columns = converter({("ls", k): [(None, None)] for k in range(5)}, 3 * PERIOD)
    del columns["clk"]
    columns["il"] = np.zeros(columns["time"].size)
    case.write("deadtime.txt", merge({label: columns for label in RANGES}))
    fails(case.run("deadtime"), "never turns on")


def test_high_side_never_on_fails(case):
    hs_off = {("hs", k, n): None for k in range(5) for n in range(CYCLES)}
    write(case, LS_TO_HS, HS_TO_LS, overrides=hs_off)
    fails(case.run("deadtime"), "range 1v8: HS segment 0 never turns on")


def test_one_segment_never_on_fails(case):
    stuck_off = {("ls", 3, n): None for n in range(1, CYCLES + 1)}
    write(case, LS_TO_HS, HS_TO_LS, other=stage(LS_TO_HS, HS_TO_LS, overrides=stuck_off))
    fails(case.run("deadtime"), "range 1v0: LS segment 3 never turns on")


def test_missing_range_fails(case):
    first, _ = stage(LS_TO_HS, HS_TO_LS)
    case.write("deadtime.txt", merge({"1v8": first}))
    fails(case.run("deadtime"), "hs0_1v0")


def test_repeated_range_fails(case):
    write(case, LS_TO_HS, HS_TO_LS)
    fails(case.run("deadtime", "--ranges", "1v8,1v8"), "distinct")


def test_missing_file_fails(case):
    fails(case.run("deadtime", "--file", "absent.txt"), "absent.txt")


def test_missing_vector_fails(case):
    columns, _ = write(case, LS_TO_HS, HS_TO_LS)
    del columns["ls3_1v0"]
    case.write("deadtime.txt", columns)
    fails(case.run("deadtime"), "ls3_1v0")


def test_missing_current_fails(case):
    columns, _ = write(case, LS_TO_HS, HS_TO_LS)
    del columns["il_1v8"]
    case.write("deadtime.txt", columns)
    fails(case.run("deadtime"), "il_1v8")


def test_garbled_line_fails(case):
    write(case, LS_TO_HS, HS_TO_LS)
    case.replace_line("deadtime.txt", 40, " 1.2e-07 3.4 0.15 garbled")
    fails(case.run("deadtime"), "line")
