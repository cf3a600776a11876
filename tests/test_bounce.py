# Tests of measure/bounce.py

import numpy as np
import pytest

from conftest import NS, converter, fails, passes, staggered

CYCLES = 5
PRODUCT = [0.020, 0.030, 0.025, 0.022, 0.028]
REFERENCE = [0.060, 0.080, 0.070, 0.075, 0.065]
OUTSIDE = 0.150


def write(case, name, heights, step=1 * NS, overrides=None, edges=None, dead=False):
    """One bench file with a bounce pair per cycle and larger bounce outside the window."""
    schedule, natural = staggered(CYCLES, step=step, overrides=overrides)
    edges = natural if edges is None else edges
    ground = [(natural[0] - 50 * NS, OUTSIDE), (natural[-1] + 100 * NS, -OUTSIDE)]
    for n, height in enumerate(heights):
        ground += [(natural[n] + 20 * NS, height), (natural[n] + 255 * NS, -0.5 * height)]
    if dead:
        schedule = {("ls", k): [(None, None)] for k in range(5)}
    columns = converter(schedule, natural[-1] + 200 * NS, edges=edges, ground=ground)
    case.write(name, columns)
    return columns, natural


def peak_to_peak(columns, begin, end):
    inside = (columns["time"] >= begin) & (columns["time"] <= end)
    return np.ptp(columns["vss"][inside])


@pytest.mark.parametrize("order", ["smaller_product", "larger_product"])
def test_known_ratio(case, order):
    product, reference = (PRODUCT, REFERENCE) if order == "smaller_product" else (REFERENCE, PRODUCT)
    product_columns, edges = write(case, "bounce_product.txt", product)
    reference_columns, _ = write(case, "bounce_reference.txt", reference, step=0.0)
    start = edges[0] - 10 * NS
    expected = 100 * peak_to_peak(product_columns, edges[0], edges[-1]) / \
        peak_to_peak(reference_columns, edges[0], edges[-1])
    assert expected == pytest.approx(100 * max(product) / max(reference), rel=1e-6)
    found = passes(case.run("bounce", "--start", f"{start:.10e}"))
    assert found["ratio_pct"] == pytest.approx(expected, rel=1e-4)
    assert found["product_mv"] == pytest.approx(1500 * max(product), rel=1e-4)


def test_named_files(case):
    write(case, "product.txt", PRODUCT)
    write(case, "reference.txt", REFERENCE, step=0.0)
    found = passes(case.run("bounce", "--product", "product.txt", "--reference", "reference.txt",
                            "--start", "0"))
    assert found["ratio_pct"] == pytest.approx(100 * max(PRODUCT) / max(REFERENCE), rel=1e-4)


@pytest.mark.parametrize("dead", ["product", "reference"])
def test_dead_stage_fails(case, dead):
    write(case, "bounce_product.txt", PRODUCT, dead=dead == "product")
    write(case, "bounce_reference.txt", REFERENCE, step=0.0, dead=dead == "reference")
    fails(case.run("bounce"), dead)


def test_skipped_segment_fails(case):
    write(case, "bounce_product.txt", PRODUCT)
    write(case, "bounce_reference.txt", REFERENCE, step=0.0, overrides={("hs", 3, 2): None})
    fails(case.run("bounce"), "hs3")


def test_missing_clock_edge_fails(case):
    _, edges = write(case, "bounce_product.txt", PRODUCT)
    write(case, "bounce_product.txt", PRODUCT, edges=np.delete(edges, 2))
    write(case, "bounce_reference.txt", REFERENCE, step=0.0)
    fails(case.run("bounce"), "CLK edge")


def test_missing_file_fails(case):
    write(case, "bounce_product.txt", PRODUCT)
    fails(case.run("bounce"), "bounce_reference.txt")


def test_missing_vector_fails(case):
    columns, _ = write(case, "bounce_product.txt", PRODUCT)
    write(case, "bounce_reference.txt", REFERENCE, step=0.0)
    del columns["vss"]
    case.write("bounce_product.txt", columns)
    fails(case.run("bounce"), "vss")


def test_garbled_line_fails(case):
    write(case, "bounce_product.txt", PRODUCT)
    write(case, "bounce_reference.txt", REFERENCE, step=0.0)
    case.replace_line("bounce_reference.txt", 60, "3.0e-07 3.4 0.15 3.4e 1 1 1 1 1 1 1 1 1 1")
    fails(case.run("bounce"), "line 61")
