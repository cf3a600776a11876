#!/usr/bin/env python3
# Datasheet tables and plots from a signoff run

import argparse
import os
import re
import sys
from collections import OrderedDict

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "measure"))
sys.path.insert(0, HERE)

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import loopgain  # noqa: E402
import results  # noqa: E402
import waveform  # noqa: E402

CORNERS = results.CORNERS
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SIZE = (6.0, 3.2)
DPI = 100


def marked(text, key, body):
    """Replace the lines between the markers of key with body."""
    begin = f"<!-- {key}: written by doc/datasheet.py, do not edit by hand -->"
    end = f"<!-- end of {key} -->"
    if begin not in text or end not in text:
        sys.exit(f"datasheet: the datasheet has no {key} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n\n" + body + "\n\n" + end + tail


def run_folder(spec, bench, corner):
    path = os.path.join(spec, bench, corner)
    if not os.path.isdir(path):
        sys.exit(f"datasheet: no run folder {path}")
    return path


def post_figures(folder):
    """Figures that a post script or a command bench printed, by name."""
    logs = [os.path.join(folder, name) for name in ("post.log", "command.log")]
    found_logs = [path for path in logs if os.path.isfile(path)]
    if not found_logs:
        sys.exit(f"datasheet: no post.log or command.log in {folder}")
    path = found_logs[0]
    found = {}
    with open(path) as stream:
        for line in stream:
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def characteristics(values, limits, run):
    lines = [f"Figures from `{run}`.", "",
             "| Parameter | Row | tt | ss_cold | ff_hot | Limit | Met |",
             "|---|---|---|---|---|---|---|"]
    for name, limit in limits.items():
        entry = values.get(name)
        unit = limit.get("unit", "")
        cells = [results.cell(entry["values"].get(corner, []), unit) if entry else "–" for corner in CORNERS]
        every = [value for corner in CORNERS for value in (entry["values"].get(corner, []) if entry else [])]
        if limit.get("statistic") == "3sigma" and len(every) == 2:
            held = limit.get("min", -np.inf) <= min(every) and max(every) <= limit.get("max", np.inf)
        else:
            held = bool(every) and all(limit.get("min", -np.inf) <= value <= limit.get("max", np.inf)
                                       for value in every)
        # a row over mismatch samples runs at the typical corner alone
        wanted = limit.get("corners", ["tt"] if limit.get("samples") else CORNERS)
        gave_all = entry is not None and all(entry["values"].get(corner) for corner in wanted)
        verdict = "yes" if held and gave_all else ("no" if every else "not measured")
        text = results.limit_text(limit) + (" (stretch)" if limit.get("stretch") else "")
        lines.append(f"| {limit.get('about', name)} | {name} | " + " | ".join(cells) + f" | {text} | {verdict} |")
    return "\n".join(lines)


def bounce_table(spec, run):
    lines = [f"Figures from `{run}`.", "",
             "| Corner | Product | Reference | Ratio |", "|---|---|---|---|"]
    for corner in CORNERS:
        figures = post_figures(run_folder(spec, "bounce", corner))
        lines.append(f"| {corner} | {figures['product_mv']:.0f} mV | {figures['reference_mv']:.0f} mV "
                     f"| {figures['ratio_pct']:.1f} % |")
    return "\n".join(lines)


def plot_bounce(spec, path, start):
    folder = run_folder(spec, "bounce", "tt")
    product = waveform.load(os.path.join(folder, "bounce_product.txt"), ["vin", "vss", "hs4"])
    reference = waveform.load(os.path.join(folder, "bounce_reference.txt"), ["vss"])

    # centre on the product's first high-side turn-off in the window
    drive = product["vin"] - product["hs4"]
    off = waveform.crossings(product["time"], drive, 0.5, rising=False)
    off = off[off >= start]
    if off.size == 0:
        sys.exit("datasheet: no high-side turn-off in the bounce window")
    centre = off[0]
    figure, axis = plt.subplots(figsize=SIZE)
    for columns, label in ((reference, "single-tap reference"), (product, "product")):
        keep = (columns["time"] > centre - 15e-9) & (columns["time"] < centre + 35e-9)
        axis.plot((columns["time"][keep] - centre) * 1e9, columns["vss"][keep] * 1e3, label=label)
    axis.set_xlabel("time from the last high-side turn-off (ns)")
    axis.set_ylabel("on-chip VSS (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_loadstep(spec, path, step):
    figure, axis = plt.subplots(figsize=SIZE)
    for bench, target in (("loadstep_1v8", 1.8), ("loadstep_1v0", 1.0)):
        columns = waveform.load(os.path.join(run_folder(spec, bench, "tt"), "loadstep.txt"), ["vout"])
        keep = columns["time"] > step - 2e-6
        axis.plot((columns["time"][keep] - step) * 1e6, (columns["vout"][keep] - target) * 1e3,
                  label=f"{target:.1f} V range")
    axis.set_xlabel("time from the load step (us)")
    axis.set_ylabel("output error (mV)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_loop(spec, path, start, cycles, tones):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    end = start + cycles * 500e-9
    for corner in CORNERS:
        columns = waveform.load(os.path.join(run_folder(spec, "loop_1v8", corner), "loop.txt"), ["vout", "vsense"])
        output = loopgain.tone_phasors(columns["time"], columns["vout"], tones, start, end)
        sense = loopgain.tone_phasors(columns["time"], columns["vsense"], tones, start, end)
        gain = -output / sense
        gain_axis.semilogx(np.array(tones) / 1e3, 20 * np.log10(np.abs(gain)), "o-", label=corner)
        phase_axis.semilogx(np.array(tones) / 1e3, np.degrees(np.unwrap(np.angle(gain))), "o-", label=corner)
    gain_axis.axhline(0.0, color="grey", linewidth=0.8)
    phase_axis.axhline(-180.0, color="grey", linewidth=0.8)
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (kHz)")
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", alpha=0.3)
    gain_axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's tables and plots from a signoff run.")
    parser.add_argument("spec", help="spec folder of the run (values.csv and one folder a bench)")
    parser.add_argument("--limits", action="append", required=True, help="limits or configuration file, repeatable")
    parser.add_argument("--run", required=True, help="the command that made the run, as the datasheet names it")
    parser.add_argument("--datasheet", default=os.path.join(HERE, "datasheet.md"))
    options = parser.parse_args(argv)

    # tables
    print(f"datasheet: reading {options.spec}")
    values = results.read_values(os.path.join(options.spec, "values.csv"))
    limits = OrderedDict()
    for path in options.limits:
        limits.update(results.read_limits(path))
    with open(options.datasheet) as stream:
        text = stream.read()
    text = marked(text, "characteristics", characteristics(values, limits, options.run))
    text = marked(text, "bounce", bounce_table(options.spec, options.run))
    with open(options.datasheet, "w") as stream:
        stream.write(text)
    print(f"datasheet: wrote the tables of {options.datasheet}")

    # plots
    plots = os.path.join(os.path.dirname(options.datasheet), "plots")
    os.makedirs(plots, exist_ok=True)
    plot_bounce(options.spec, os.path.join(plots, "bounce_tt.png"), 2e-6)
    plot_loadstep(options.spec, os.path.join(plots, "loadstep_tt.png"), 4e-6)
    plot_loop(options.spec, os.path.join(plots, "loop_1v8.png"), 2e-6, 100, [20e3, 60e3, 100e3, 180e3, 260e3])
    print(f"datasheet: wrote the plots in {plots}")


if __name__ == "__main__":
    main(sys.argv[1:])
