# Tests of measure/deadtime.py

import pytest

from conftest import NS, PERIOD, converter, fails, passes, staggered

CYCLES = 4
LS_TO_HS = [2.0, 1.6, 2.2, 1.9]
HS_TO_LS = [2.8, 3.1, 2.4, 2.6]
HS_OFF_BOUNCE = [0.040, 0.055, 0.030, 0.045]
LS_OFF_BOUNCE = [0.020, 0.025, 0.035, 0.015]


def write(case, ls_to_hs, hs_to_ls, name="deadtime.txt", cycles=CYCLES, **options):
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
    case.write(name, columns)
    return columns, edges


@pytest.mark.parametrize("order", ["as_listed", "swapped"])
def test_known_answer(case, order):
    ls_to_hs, hs_to_ls = (LS_TO_HS, HS_TO_LS) if order == "as_listed" else (HS_TO_LS, LS_TO_HS)
    write(case, ls_to_hs, hs_to_ls)
    found = passes(case.run("deadtime"))
    assert found["ls_to_hs_ns"] == pytest.approx(min(ls_to_hs), abs=1e-3)
    assert found["hs_to_ls_ns"] == pytest.approx(min(hs_to_ls), abs=1e-3)
    assert found["min_ns"] == pytest.approx(1.6, abs=1e-3)
    assert found["bounce_hs_off_mv"] == pytest.approx(55.0, abs=0.01)
    assert found["bounce_ls_off_mv"] == pytest.approx(35.0, abs=0.01)


def test_overlap_reads_negative(case):
    write(case, LS_TO_HS, [2.8, -0.8, 2.4, 2.6])
    found = passes(case.run("deadtime"))
    assert found["hs_to_ls_ns"] == pytest.approx(-0.8, abs=1e-3)
    assert found["min_ns"] == pytest.approx(-0.8, abs=1e-3)


def test_window_start(case):
    _, edges = write(case, [0.5, 1.6, 2.2, 1.9], [0.7, 3.1, 2.4, 2.6])
    found = passes(case.run("deadtime", "--start", f"{edges[1] - 20 * NS:.10e}"))
    assert found["ls_to_hs_ns"] == pytest.approx(1.6, abs=1e-3)
    assert found["hs_to_ls_ns"] == pytest.approx(2.4, abs=1e-3)


def test_stuck_high_side_fails(case):
    write(case, LS_TO_HS, HS_TO_LS,
          overrides={("hs", 2, CYCLES - 1): (100 * NS + (CYCLES - 1) * PERIOD + 20 * NS, None)})
    fails(case.run("deadtime"), "stay on")


def test_dead_circuit_fails(case):
    columns = converter({("ls", k): [(None, None)] for k in range(5)}, 3 * PERIOD)
    case.write("deadtime.txt", columns)
    fails(case.run("deadtime"), "hand-over")


def test_high_side_never_on_fails(case):
    hs_off = {("hs", k, n): None for k in range(5) for n in range(CYCLES)}
    write(case, LS_TO_HS, HS_TO_LS, overrides=hs_off)
    fails(case.run("deadtime"), "hand-over")


def test_missing_file_fails(case):
    fails(case.run("deadtime", "--file", "absent.txt"), "absent.txt")


def test_missing_vector_fails(case):
    columns, _ = write(case, LS_TO_HS, HS_TO_LS)
    del columns["ls3"]
    case.write("deadtime.txt", columns)
    fails(case.run("deadtime"), "ls3")


def test_garbled_line_fails(case):
    write(case, LS_TO_HS, HS_TO_LS)
    case.replace_line("deadtime.txt", 40, " 1.2e-07 3.4 0.15 garbled")
    fails(case.run("deadtime"), "line")
