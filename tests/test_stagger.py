# Tests of measure/stagger.py

import numpy as np
import pytest

from conftest import NS, PERIOD, converter, fails, passes, staggered

CYCLES = 6
STEP = 0.8 * NS


def write(case, overrides=None, edges=None, end=None, cycles=CYCLES):
    schedule, natural = staggered(cycles, step=STEP, overrides=overrides)
    edges = natural if edges is None else edges
    end = natural[-1] + 50 * NS if end is None else end
    columns = converter(schedule, end, edges=edges)
    case.write("steady.txt", columns)
    return columns, natural


def test_clean_cycles(case):
    write(case)
    found = passes(case.run("stagger"))
    assert found["stagger_faults"] == 0
    assert found["stagger_hs_ns"] == pytest.approx(4 * STEP / NS, abs=1e-3)


def exchange(side, which, cycle):
    """Overrides that exchange the turn-on or turn-off of segments 2 and 3 in one cycle."""
    schedule, _ = staggered(CYCLES, step=STEP)
    tag = cycle + 1 if (side, which) == ("ls", "on") else cycle
    index = 0 if which == "on" else 1
    first, second = list(schedule[(side, 2)][tag]), list(schedule[(side, 3)][tag])
    first[index], second[index] = second[index], first[index]
    return {(side, 2, tag): tuple(first), (side, 3, tag): tuple(second)}


@pytest.mark.parametrize("side,which", [("hs", "on"), ("hs", "off"), ("ls", "on"), ("ls", "off")])
def test_order_fault(case, side, which):
    write(case, overrides=exchange(side, which, cycle=2))
    assert passes(case.run("stagger"))["stagger_faults"] == 1


def near_clock_edge(side, segment, offset):
    """Overrides that move one turn-off of cycle 2 to offset from a CLK edge: a low-side one
    against the edge that opens cycle 2, a high-side one against the edge that closes it."""
    schedule, edges = staggered(CYCLES, step=STEP)
    on, _ = schedule[(side, segment)][2]
    edge = edges[2] if side == "ls" else edges[3]
    return {(side, segment, 2): (on, edge + offset)}


@pytest.mark.parametrize("side,segment,offset,cycles", [
    ("ls", 0, 0.1 * NS, []),
    ("ls", 0, -0.1 * NS, [1, 2]),
    ("hs", 4, -0.1 * NS, []),
    ("hs", 4, 0.1 * NS, [2, 3]),
], ids=["ls0_off_after_opening_edge", "ls0_off_before_opening_edge",
        "hs4_off_before_closing_edge", "hs4_off_after_closing_edge"])
def test_edge_near_clock_edge(case, side, segment, offset, cycles):
    """An edge just before a CLK edge belongs to the cycle that ends there, which then has two of
    it while the next has none."""
    _, edges = write(case, overrides=near_clock_edge(side, segment, offset))
    result = case.run("stagger")
    assert passes(result)["stagger_faults"] == len(cycles)
    faulted = [line for line in result.stderr.splitlines() if "cycle at" in line]
    assert len(faulted) == len(cycles), result.stderr
    for line, n in zip(faulted, cycles):
        assert f"cycle at {edges[n]:g} s: {side.upper()} turn-off count" in line


def test_missing_segment_fault(case):
    write(case, overrides={("hs", 4, 3): None})
    assert passes(case.run("stagger"))["stagger_faults"] == 1


def test_fault_before_start_is_ignored(case):
    _, edges = write(case, overrides={("hs", 4, 0): None})
    found = passes(case.run("stagger", "--start", f"{edges[1] - 10 * NS:.10e}"))
    assert found["stagger_faults"] == 0


def test_missing_clock_edge(case):
    _, edges = write(case)
    write(case, edges=np.delete(edges, 3))
    assert passes(case.run("stagger"))["stagger_faults"] == 2


def test_clock_stops(case):
    _, edges = write(case)
    end = edges[-1] + 300 * NS
    write(case, edges=edges[:4], end=end)
    expected = int(np.sum(edges[4:] <= end - PERIOD / 2))
    assert expected == 3
    assert passes(case.run("stagger"))["stagger_faults"] == expected


def test_dead_circuit_counts_every_cycle(case):
    _, edges = staggered(CYCLES)
    columns = converter({("ls", k): [(None, None)] for k in range(5)}, edges[-1] + 50 * NS, edges=edges)
    case.write("steady.txt", columns)
    assert passes(case.run("stagger"))["stagger_faults"] == CYCLES


def test_stuck_clock_fails(case):
    columns, _ = write(case)
    columns["clk"] = 0.002 * np.sin(2 * np.pi * columns["time"] / PERIOD)
    case.write("steady.txt", columns)
    fails(case.run("stagger"), "CLK")


def test_too_few_cycles_fails(case):
    write(case, cycles=2)
    fails(case.run("stagger"), "cycles")


def test_missing_file_fails(case):
    fails(case.run("stagger"), "steady.txt")


def test_missing_vector_fails(case):
    columns, _ = write(case)
    del columns["clk"]
    case.write("steady.txt", columns)
    fails(case.run("stagger"), "clk")


def test_garbled_line_fails(case):
    write(case)
    case.replace_line("steady.txt", 25, "2.1e-07 3.4 0.1 -- 7")
    fails(case.run("stagger"), "line 26")
