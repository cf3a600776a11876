#!/usr/bin/env python3
# Common turn-off step: its level against the peak current, and each turn-off edge's ground
# bounce, product beside reference

import sys

import waveform
from waveform import MeasureError

NAME = "commutation"
STAGES = (("product", "p"), ("reference", "r"))
MIN_BOUNCE = 1e-3


def first_fall(time, values, after, label):
    """First falling crossing of a logic vector's mid level after a time."""
    level = 0.5 * (values.max() + values.min())
    falls = waveform.crossings(time, values, level, rising=False)
    falls = falls[falls > after]
    if falls.size == 0:
        raise MeasureError(f"{label} does not fall after {after:g} s")
    return float(falls[0])


def stage(columns, suffix, label, start, window, segments):
    """Edges, peak current, level and bounce of one stage."""
    time = columns["time"]
    hs_start = first_fall(time, columns[f"hs_on_{suffix}"], start, f"{label}: HS_ON")
    ls_start = first_fall(time, columns[f"ls_on_{suffix}"], start, f"{label}: LS_ON")
    level_at = first_fall(time, columns[f"tap2_{suffix}"], hs_start, f"{label}: tap 2")
    for edge, name in ((hs_start, "high side"), (ls_start, "low side")):
        if edge + window > time[-1]:
            raise MeasureError(f"{label}: the {name}'s window ends after the data, at {edge + window:g} s")

    # the high side's turn-off at the peak, its level while segment 4 waits for its tap
    _, current = waveform.span(time, columns[f"il_{suffix}"], hs_start, hs_start + window)
    peak = float(current.max())
    level = segments * waveform.value_at(time, columns[f"probe_{suffix}"], level_at)
    if peak <= 0.0:
        raise MeasureError(f"{label}: the inductor current is {peak * 1e3:.3g} mA at the high side's turn-off")
    if level <= 0.0:
        raise MeasureError(f"{label}: the step's level reads {level * 1e3:.3g} mA")

    # bounce of each edge; a still ground means that nothing switched or vss is the wrong node
    bounce = {}
    for edge, name in ((hs_start, "hs"), (ls_start, "ls")):
        bounce[name] = waveform.peak_to_peak(time, columns[f"vss_{suffix}"], edge, edge + window)
        if bounce[name] < MIN_BOUNCE:
            raise MeasureError(f"{label}: the on-chip ground moves by {bounce[name] * 1e3:.3g} mV "
                               f"at the {name} turn-off, less than {MIN_BOUNCE * 1e3:g} mV")
    waveform.log(NAME, f"{label}: high side off from {hs_start:g} s, low side off from {ls_start:g} s, "
                       f"peak {peak * 1e3:.1f} mA, level {level * 1e3:.1f} mA at {level_at:g} s")
    return peak, level, bounce


def measure(columns, start, window, segments):
    results = {label: stage(columns, suffix, label, start, window, segments) for label, suffix in STAGES}
    peak, level, product = results["product"]
    _, _, reference = results["reference"]
    return {
        "peak_a": peak,
        "level_a": level,
        "level_pct": 100.0 * level / peak,
        "hs_bounce_mv": product["hs"] * 1e3,
        "hs_reference_mv": reference["hs"] * 1e3,
        "hs_ratio_pct": 100.0 * product["hs"] / reference["hs"],
        "ls_bounce_mv": product["ls"] * 1e3,
        "ls_reference_mv": reference["ls"] * 1e3,
        "ls_ratio_pct": 100.0 * product["ls"] / reference["ls"],
    }


def main(argv):
    parser = waveform.parser(NAME, "Level of the common turn-off step and each edge's ground bounce, "
                                   "product against the single-tap reference.")
    parser.add_argument("--file", help="wrdata file, relative to SIGNOFF_DIR (default commutation.txt)")
    parser.add_argument("--start", type=float, default=0.0, help="the edges are the first ones after this time, s")
    parser.add_argument("--window", type=float, default=40e-9, help="bounce window from each turn-off's start, s")
    parser.add_argument("--segments", type=int, default=5, help="segments that the level probe stands for")
    options = parser.parse_args(argv)
    if options.window <= 0.0 or options.segments < 1:
        raise MeasureError("--window and --segments must be positive")

    vectors = [f"{name}_{suffix}" for _, suffix in STAGES
               for name in ("vss", "il", "hs_on", "ls_on", "tap2", "probe")]
    path = waveform.data_path("commutation.txt", options.file)
    waveform.log(NAME, f"reading {path}")
    columns = waveform.load(path, vectors)
    waveform.print_figures(measure(columns, options.start, options.window, options.segments))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(NAME, main))
