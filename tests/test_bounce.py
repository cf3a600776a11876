# Tests of measure/bounce.py

import numpy as np
import pytest

from conftest import NS, PERIOD, converter, fails, passes, staggered

CYCLES = 5
PRODUCT = [0.020, 0.030, 0.025, 0.022, 0.028]
REFERENCE = [0.060, 0.080, 0.070, 0.075, 0.065]
OUTSIDE = 0.150
PRODUCT_CURRENT = (0.050, 0.150)
REFERENCE_CURRENT = (0.048, 0.146)
CURRENT_OUTSIDE = 0.300
COUT = 20e-6
PRODUCT_DRIFT = 0.2e-3
REFERENCE_DRIFT = -0.3e-3


def inductor_points(edges, end, valley, peak):
    """Triangle from valley at each CLK edge to peak half a period later, CURRENT_OUTSIDE elsewhere."""
    points = [(0.0, CURRENT_OUTSIDE), (edges[0] - 20 * NS, CURRENT_OUTSIDE)]
    points += [(instant + offset, level) for instant in edges[:-1]
               for offset, level in ((0.0, valley), (PERIOD / 2, peak))]
    return points + [(edges[-1], valley), (edges[-1] + 20 * NS, CURRENT_OUTSIDE), (end, CURRENT_OUTSIDE)]


def output_points(end, drift):
    """Output rising at the rate that drift (A) gives the output capacitor."""
    return [(0.0, 1.8), (end, 1.8 + drift / COUT * end)]


def write(case, name, heights, step=1 * NS, overrides=None, edges=None, dead=False, current=PRODUCT_CURRENT,
          drift=PRODUCT_DRIFT):
    """One bench file with a bounce pair per cycle and larger bounce outside the window."""
    schedule, natural = staggered(CYCLES, step=step, overrides=overrides)
    edges = natural if edges is None else edges
    end = natural[-1] + 200 * NS
    ground = [(natural[0] - 50 * NS, OUTSIDE), (natural[-1] + 100 * NS, -OUTSIDE)]
    for n, height in enumerate(heights):
        ground += [(natural[n] + 20 * NS, height), (natural[n] + 255 * NS, -0.5 * height)]
    if dead:
        schedule = {("ls", k): [(None, None)] for k in range(5)}
    inductor = inductor_points(natural, end, *current)
    columns = converter(schedule, end, edges=edges, ground=ground,
                        extra={"il": inductor, "vout": output_points(end, drift)})
    case.write(name, columns)
    return columns, natural


def write_pair(case, product=PRODUCT, reference=REFERENCE, **reference_options):
    """Product and reference files with the usual bounce and currents."""
    _, edges = write(case, "bounce_product.txt", product)
    options = dict(step=0.0, current=REFERENCE_CURRENT, drift=REFERENCE_DRIFT)
    options.update(reference_options)
    write(case, "bounce_reference.txt", reference, **options)
    return edges


def peak_to_peak(columns, begin, end):
    inside = (columns["time"] >= begin) & (columns["time"] <= end)
    return np.ptp(columns["vss"][inside])


@pytest.mark.parametrize("order", ["smaller_product", "larger_product"])
def test_known_ratio(case, order):
    product, reference = (PRODUCT, REFERENCE) if order == "smaller_product" else (REFERENCE, PRODUCT)
    product_columns, edges = write(case, "bounce_product.txt", product)
    reference_columns, _ = write(case, "bounce_reference.txt", reference, step=0.0, current=REFERENCE_CURRENT)
    start = edges[0] - 10 * NS
    expected = 100 * peak_to_peak(product_columns, edges[0], edges[-1]) / \
        peak_to_peak(reference_columns, edges[0], edges[-1])
    assert expected == pytest.approx(100 * max(product) / max(reference), rel=1e-6)
    found = passes(case.run("bounce", "--start", f"{start:.10e}"))
    assert found["ratio_pct"] == pytest.approx(expected, rel=1e-4)
    assert found["product_mv"] == pytest.approx(1500 * max(product), rel=1e-4)
    assert found["reference_mv"] == pytest.approx(1500 * max(reference), rel=1e-4)

    # the triangles average to the middle of valley and peak over whole cycles only
    assert found["il_product_ma"] == pytest.approx(100.0, abs=1e-3)
    assert found["il_reference_ma"] == pytest.approx(97.0, abs=1e-3)
    assert found["drift_product_ma"] == pytest.approx(1e3 * PRODUCT_DRIFT, rel=1e-4)
    assert found["drift_reference_ma"] == pytest.approx(1e3 * PRODUCT_DRIFT, rel=1e-4)


def test_known_drifts(case):
    write_pair(case)
    found = passes(case.run("bounce"))
    assert found["drift_product_ma"] == pytest.approx(1e3 * PRODUCT_DRIFT, rel=1e-4)
    assert found["drift_reference_ma"] == pytest.approx(1e3 * REFERENCE_DRIFT, rel=1e-4)


def test_output_capacitance_scales_the_drift(case):
    write_pair(case, drift=-0.15e-3)
    found = passes(case.run("bounce", "--cout", f"{2 * COUT:g}"))
    assert found["drift_product_ma"] == pytest.approx(2e3 * PRODUCT_DRIFT, rel=1e-4)
    assert found["drift_reference_ma"] == pytest.approx(-0.3, rel=1e-4)


@pytest.mark.parametrize("unsettled", ["product", "reference"])
@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_unsettled_stage_fails(case, unsettled, sign):
    """Each stage meets the 0.5 mA rule on its own, whichever of the two drifts."""
    _, edges = write(case, "bounce_product.txt", PRODUCT, drift=sign * 0.6e-3 if unsettled == "product" else 0.1e-3)
    write(case, "bounce_reference.txt", REFERENCE, step=0.0, current=REFERENCE_CURRENT,
          drift=sign * 0.6e-3 if unsettled == "reference" else 0.1e-3)
    fails(case.run("bounce"), f"{unsettled}: the output has not settled")


def test_drift_just_inside_the_rule_passes(case):
    write_pair(case, drift=0.45e-3)
    found = passes(case.run("bounce"))
    assert found["drift_reference_ma"] == pytest.approx(0.45, rel=1e-4)


@pytest.mark.parametrize("name", ["bounce_product.txt", "bounce_reference.txt"])
def test_missing_output_fails(case, name):
    write_pair(case)
    columns, _ = write(case, name, PRODUCT)
    del columns["vout"]
    case.write(name, columns)
    fails(case.run("bounce"), f"{name}: missing vector(s) vout")


def test_named_files(case):
    write(case, "product.txt", PRODUCT)
    write(case, "reference.txt", REFERENCE, step=0.0, current=REFERENCE_CURRENT)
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


def test_skipped_low_side_fails(case):
    """The low-side interval tagged 3 is the one that turns on in cycle 2."""
    write(case, "bounce_product.txt", PRODUCT, overrides={("ls", 2, 3): None})
    write(case, "bounce_reference.txt", REFERENCE, step=0.0, current=REFERENCE_CURRENT)
    fails(case.run("bounce"), "product: ls2 does not turn on")


@pytest.mark.parametrize("still", ["product", "reference"])
@pytest.mark.parametrize("height", [0.0, 0.0005], ids=["flat", "under_1mv"])
def test_still_ground_fails(case, still, height):
    quiet = [height] * CYCLES
    write_pair(case, product=quiet if still == "product" else PRODUCT,
               reference=quiet if still == "reference" else REFERENCE)
    fails(case.run("bounce"), f"{still}: the on-chip ground moves")


def test_small_ground_passes(case):
    write_pair(case, product=[0.001] * CYCLES)
    found = passes(case.run("bounce"))
    assert found["product_mv"] == pytest.approx(1.5, rel=1e-4)


@pytest.mark.parametrize("current", [(0.056, 0.156), (0.044, 0.144), (-0.050, -0.150)],
                         ids=["reference_higher", "reference_lower", "reference_reversed"])
def test_unequal_currents_fail(case, current):
    write_pair(case, current=current)
    fails(case.run("bounce"), "inductor currents differ")


def test_equal_currents_in_the_other_order(case):
    write(case, "bounce_product.txt", PRODUCT, current=REFERENCE_CURRENT)
    write(case, "bounce_reference.txt", REFERENCE, step=0.0, current=(0.0515, 0.1515))
    found = passes(case.run("bounce"))
    assert found["il_product_ma"] == pytest.approx(97.0, abs=1e-3)
    assert found["il_reference_ma"] == pytest.approx(101.5, abs=1e-3)


def test_missing_clock_edge_fails(case):
    _, edges = write(case, "bounce_product.txt", PRODUCT)
    write(case, "bounce_product.txt", PRODUCT, edges=np.delete(edges, 2))
    write(case, "bounce_reference.txt", REFERENCE, step=0.0, current=REFERENCE_CURRENT)
    fails(case.run("bounce"), "CLK edge")


def test_missing_file_fails(case):
    write(case, "bounce_product.txt", PRODUCT)
    fails(case.run("bounce"), "bounce_reference.txt")


@pytest.mark.parametrize("name", ["bounce_product.txt", "bounce_reference.txt"])
def test_missing_current_fails(case, name):
    write_pair(case)
    columns, _ = write(case, name, PRODUCT)
    del columns["il"]
    case.write(name, columns)
    fails(case.run("bounce"), f"{name}: missing vector(s) il")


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
