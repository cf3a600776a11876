#!/usr/bin/env python3
# Ground bounce against the reference

import sys

import waveform
from waveform import MeasureError

NAME = "bounce"
MIN_BOUNCE = 1e-3
CURRENT_MATCH = 5e-3


def mean(time, values, begin, end):
    return waveform.integral(time, values, begin, end) / (end - begin)


def ground_bounce(columns, start, label, output_capacitance):
    """Peak-to-peak on-chip ground, mean inductor current and output drift over whole CLK cycles
    in which every segment turns on."""
    time = columns["time"]
    waveform.check_window(time, start)
    edges = waveform.clock_edges(time, columns["clk"])
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"{label}: no whole CLK cycle after {start:g} s")

    missing = waveform.missing_edges(edges, start, time[-1])
    if missing:
        raise MeasureError(f"{label}: {missing} CLK edge(s) missing after {start:g} s")

    # check that both stages switch on every cycle
    events = waveform.all_switch_events(columns)
    for n in range(edges.size - 1):
        for (side, k), (turn_on, _, _) in events.items():
            if not ((turn_on >= edges[n]) & (turn_on < edges[n + 1])).any():
                raise MeasureError(f"{label}: {side}{k} does not turn on in the cycle at {edges[n]:g} s")

    # read the ground and the inductor current
    first, last = edges[0], edges[-1]
    middle = edges[(edges.size - 1) // 2]
    bounce = waveform.peak_to_peak(time, columns["vss"], first, last)
    current = mean(time, columns["il"], first, last)
    drift_ma = waveform.output_drift(time, columns["vout"], output_capacitance, first, last)
    waveform.log(NAME, f"{label}: {edges.size - 1} cycles from {first:g} s, "
                       f"ground {bounce * 1e3:.2f} mV peak to peak, output drift {drift_ma:.4f} mA")
    waveform.log(NAME, f"{label}: inductor {current * 1e3:.2f} mA, "
                       f"{mean(time, columns['il'], first, middle) * 1e3:.2f} mA before {middle:g} s "
                       f"and {mean(time, columns['il'], middle, last) * 1e3:.2f} mA after it")

    # A real stage moves the on-chip ground by tens of mV, so a still ground means that vss
    # is not the on-chip node or that nothing switches, and the ratio would read 0.
    if bounce < MIN_BOUNCE:
        raise MeasureError(f"{label}: the on-chip ground moves by {bounce * 1e3:.3g} mV, "
                           f"less than {MIN_BOUNCE * 1e3:g} mV")
    waveform.check_drift(drift_ma, label)
    return bounce, current, drift_ma


def measure(product, reference, start, output_capacitance):
    product_bounce, product_current, product_drift = ground_bounce(product, start, "product", output_capacitance)
    reference_bounce, reference_current, reference_drift = ground_bounce(reference, start, "reference",
                                                                         output_capacitance)

    # compare the stages at one load
    difference = product_current - reference_current
    if abs(difference) > CURRENT_MATCH:
        raise MeasureError(f"the mean inductor currents differ by {difference * 1e3:.2f} mA "
                           f"(product {product_current * 1e3:.2f} mA, reference "
                           f"{reference_current * 1e3:.2f} mA), more than {CURRENT_MATCH * 1e3:g} mA")
    return {
        "ratio_pct": 100.0 * product_bounce / reference_bounce,
        "product_mv": product_bounce * 1e3,
        "reference_mv": reference_bounce * 1e3,
        "il_product_ma": product_current * 1e3,
        "il_reference_ma": reference_current * 1e3,
        "drift_product_ma": product_drift,
        "drift_reference_ma": reference_drift,
    }


def main(argv):
    parser = waveform.parser(NAME, "Peak-to-peak on-chip ground of the product against the single-tap reference.")
    parser.add_argument("--product", help="product wrdata file, relative to SIGNOFF_DIR (default bounce_product.txt)")
    parser.add_argument("--reference", help="reference wrdata file, relative to SIGNOFF_DIR (default bounce_reference.txt)")
    parser.add_argument("--start", type=float, default=0.0, help="window start in seconds")
    parser.add_argument("--cout", type=float, default=20e-6, help="output capacitance in farads")
    options = parser.parse_args(argv)

    vectors = ["clk", "il", "vout"] + waveform.gate_vectors()
    loaded = []
    for default, given in (("bounce_product.txt", options.product), ("bounce_reference.txt", options.reference)):
        path = waveform.data_path(default, given)
        waveform.log(NAME, f"reading {path}")
        loaded.append(waveform.load(path, vectors))
    waveform.print_figures(measure(loaded[0], loaded[1], options.start, options.cout))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(NAME, main))
