#!/usr/bin/env python3
# Segment stagger per CLK cycle

import sys

import numpy as np

import waveform
from waveform import MeasureError

NAME = "stagger"
MIN_CYCLES = 3


def window_cycles(time, clock, start):
    """Whole CLK cycles [edge n, edge n+1) that start at or after start."""
    waveform.check_window(time, start)
    edges = waveform.clock_edges(time, clock)
    edges = edges[edges >= start]
    if edges.size - 1 < MIN_CYCLES:
        raise MeasureError(f"the window holds {max(edges.size - 1, 0)} whole CLK cycles, "
                           f"at least {MIN_CYCLES} are needed")
    return edges


def in_cycle(times, begin, end):
    return times[(times >= begin) & (times < end)]


def group_in_order(events, side, begin, end, which):
    """Times of one turn-on (which 0) or turn-off (which 1) per segment, or None."""
    times = []
    for k in range(waveform.SEGMENTS):
        found = in_cycle(events[(side, k)][which], begin, end)
        if found.size != 1:
            return None
        times.append(found[0])
    return np.array(times)


def cycle_faults(events, begin, end):
    """Reasons why one cycle is not a clean staggered cycle (empty when it is)."""
    reasons = []
    for side in ("hs", "ls"):
        for which, label in ((0, "turn-on"), (1, "turn-off")):
            times = group_in_order(events, side, begin, end, which)
            if times is None:
                reasons.append(f"{side.upper()} {label} count")
            elif np.any(np.diff(times) <= 0):
                reasons.append(f"{side.upper()} {label} order")
    return reasons


def measure(columns, start):
    time = columns["time"]
    edges = window_cycles(time, columns["clk"], start)
    periods = np.diff(edges)
    median = float(np.median(periods))
    events = waveform.all_switch_events(columns)

    # check every whole cycle
    faults = 0
    spreads = []
    for n in range(periods.size):
        begin, end = edges[n], edges[n + 1]
        reasons = cycle_faults(events, begin, end)
        if reasons:
            faults += 1
            waveform.log(NAME, f"cycle at {begin:g} s: {', '.join(reasons)}")
        turn_on = group_in_order(events, "hs", begin, end, 0)
        if turn_on is not None:
            spreads.append(turn_on[-1] - turn_on[0])
    waveform.log(NAME, f"{periods.size} cycles from {edges[0]:g} s, median period {median * 1e9:.2f} ns")

    # count each missing CLK edge, including those after the last edge, as a fault
    missing = waveform.missing_edges(edges, start, time[-1])
    if missing:
        faults += missing
        waveform.log(NAME, f"{missing} CLK edge(s) missing between {start:g} s and {time[-1]:g} s")

    figures = {"stagger_faults": faults}
    if spreads:
        figures["stagger_hs_ns"] = float(np.mean(spreads)) * 1e9
    else:
        waveform.log(NAME, "no cycle has one turn-on of every high-side segment, so stagger_hs_ns is not given")
    return figures


def main(argv):
    parser = waveform.parser(NAME, "Count CLK cycles whose segments do not switch once each, in order.")
    parser.add_argument("--file", help="wrdata file, relative to SIGNOFF_DIR (default steady.txt)")
    parser.add_argument("--start", type=float, default=0.0, help="window start in seconds")
    options = parser.parse_args(argv)

    path = waveform.data_path("steady.txt", options.file)
    waveform.log(NAME, f"reading {path}")
    columns = waveform.load(path, ["clk"] + waveform.gate_vectors())
    waveform.print_figures(measure(columns, options.start))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(NAME, main))
