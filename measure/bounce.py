#!/usr/bin/env python3
# Ground bounce against the reference

import sys

import waveform
from waveform import MeasureError

NAME = "bounce"


def ground_bounce(columns, start, label):
    """Peak-to-peak on-chip ground over whole CLK cycles in which every segment turns on."""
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

    bounce = waveform.peak_to_peak(time, columns["vss"], edges[0], edges[-1])
    waveform.log(NAME, f"{label}: {edges.size - 1} cycles from {edges[0]:g} s, "
                       f"ground {bounce * 1e3:.2f} mV peak to peak")
    return bounce


def measure(product, reference, start):
    product_bounce = ground_bounce(product, start, "product")
    reference_bounce = ground_bounce(reference, start, "reference")
    if reference_bounce <= 0.0:
        raise MeasureError("reference: the on-chip ground does not move")
    return {
        "ratio_pct": 100.0 * product_bounce / reference_bounce,
        "product_mv": product_bounce * 1e3,
        "reference_mv": reference_bounce * 1e3,
    }


def main(argv):
    parser = waveform.parser(NAME, "Peak-to-peak on-chip ground of the product against the single-tap reference.")
    parser.add_argument("--product", help="product wrdata file, relative to SIGNOFF_DIR (default bounce_product.txt)")
    parser.add_argument("--reference", help="reference wrdata file, relative to SIGNOFF_DIR (default bounce_reference.txt)")
    parser.add_argument("--start", type=float, default=0.0, help="window start in seconds")
    options = parser.parse_args(argv)

    vectors = ["clk"] + waveform.gate_vectors()
    loaded = []
    for default, given in (("bounce_product.txt", options.product), ("bounce_reference.txt", options.reference)):
        path = waveform.data_path(default, given)
        waveform.log(NAME, f"reading {path}")
        loaded.append(waveform.load(path, vectors))
    waveform.print_figures(measure(loaded[0], loaded[1], options.start))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(NAME, main))
