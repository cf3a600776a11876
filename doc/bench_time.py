#!/usr/bin/env python3
# Bench time table of the README from a signoff run

import argparse
import os
import sys
from collections import OrderedDict

BEGIN = "<!-- bench time table: written by doc/bench_time.py, do not edit by hand -->"
END = "<!-- end of bench time table -->"
STARTS = ("run.log.cmd", "command.log.cmd")


def run_seconds(folder):
    """Seconds from a run's start command to its last written file."""
    names = os.listdir(folder)
    starts = [os.path.getmtime(os.path.join(folder, name)) for name in STARTS if name in names]
    if not starts:
        raise SystemExit(f"bench_time: {folder} holds no start command ({' or '.join(STARTS)})")
    last = max(os.path.getmtime(os.path.join(folder, name)) for name in names)
    return last - min(starts)


def read_runs(spec):
    """Run seconds of every bench, in the order of the folder names."""
    benches = OrderedDict()
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        runs = [run_seconds(os.path.join(folder, where)) for where in sorted(os.listdir(folder))
                if os.path.isdir(os.path.join(folder, where))]
        if runs:
            benches[bench] = runs
    if not benches:
        raise SystemExit(f"bench_time: no run folder under {spec}")
    return benches


def table(benches, run):
    total = sum(sum(runs) for runs in benches.values())
    lines = [BEGIN, "",
             f"Runs of the spec check of `{run}`, eight at a time on eight cores. A run's time is "
             "from its start to its last written file; each run is one ngspice thread, so it is "
             "about its CPU time.", "",
             "| Bench | Runs | Minutes a run | Share of the whole |",
             "|---|---|---|---|"]
    for bench, runs in sorted(benches.items(), key=lambda item: -sum(item[1])):
        minutes = [seconds / 60 for seconds in runs]
        spread = f"{min(minutes):.1f} to {max(minutes):.1f}" if len(runs) > 1 else f"{minutes[0]:.1f}"
        lines.append(f"| {bench} | {len(runs)} | {spread} | {100 * sum(runs) / total:.0f} % |")
    lines.append(f"| all | {sum(len(runs) for runs in benches.values())} | {total / 60:.0f} in all | 100 % |")
    lines += ["", END]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the README's bench time table from a signoff run's spec folder.")
    parser.add_argument("spec", help="the spec folder of the run, such as build/signoff/roundstep_buck/spec")
    parser.add_argument("--run", required=True, help="the command that made the runs, as the table names it")
    parser.add_argument("--readme", default="README.md", help="file whose table is replaced")
    options = parser.parse_args(argv)

    print(f"bench_time: reading {options.spec}")
    benches = read_runs(options.spec)
    with open(options.readme) as stream:
        text = stream.read()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"bench_time: {options.readme} has no bench-time-table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(options.readme, "w") as stream:
        stream.write(head + table(benches, options.run) + tail)
    print(f"bench_time: wrote {len(benches)} benches into {options.readme}")


if __name__ == "__main__":
    main(sys.argv[1:])
