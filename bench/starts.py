#!/usr/bin/env python3
"""Write the stored starts of the converter benches from the logs of a signoff run.

Each converter deck includes bench/starts/BENCH.spice before bench/settle.spice. A row holds
the key of one run (supply, temperature, mismatch switch, seed) and the start of the trial that
its settling search kept, read from the "settle: key" line, the "kept" line and the kept
trial's "starts" line of its log. A run that finds its row starts there (bench/settle.spice).

    python3 bench/starts.py --run "RUN" build/signoff/roundstep_buck/spec [more spec folders]

A bench folder with no log, a log with no key or no kept trial, or two runs of one key with
different starts is an error, and nothing is written.
"""

import argparse
import os
import re
import sys

# converter benches with a settling search: the bench folder's name, and each log in a run
# folder with the name of the table it feeds
BENCHES = {
    "steady_1v8": [("run.log", "steady_1v8")],
    "steady_1v0": [("run.log", "steady_1v0")],
    "loadstep_1v8": [("run.log", "loadstep_1v8")],
    "loadstep_1v0": [("run.log", "loadstep_1v0")],
    "loop_1v8": [("run.log", "loop_1v8")],
    "loop_1v0": [("run.log", "loop_1v0")],
    "bounce": [("bounce_product.log", "bounce_product"), ("bounce_reference.log", "bounce_reference")],
}
FIELDS = ("vc0", "il0", "d2_0", "vout0", "vout_mean")
NUMBER = r"([-+0-9.eE]+)"
KEY = re.compile(r"^settle: key supply %s temp %s mismatch %s seed %s\s*$" % ((NUMBER,) * 4))
KEPT = re.compile(r"^settle: trial (\d+) kept")
STARTS = re.compile(r"^settle: trial (\d+) starts " + " ".join(f"{name} {NUMBER}" for name in FIELDS) + r"\s*$")


def read_log(path):
    """The key and the kept trial's start of one run's log."""
    key = None
    kept = None
    starts = {}
    with open(path, encoding="utf-8", errors="replace") as log:
        for line in log:
            line = line.strip()
            match = KEY.match(line)
            if match:
                key = tuple(float(value) for value in match.groups())
                continue
            match = STARTS.match(line)
            if match:
                starts[int(match.group(1))] = match.group(2, 3, 4, 5, 6)
                continue
            match = KEPT.match(line)
            if match:
                kept = int(match.group(1))
    if key is None:
        raise ValueError(f"{path}: no 'settle: key' line")
    if kept is None:
        raise ValueError(f"{path}: no kept trial")
    if kept not in starts:
        raise ValueError(f"{path}: no start line for the kept trial {kept}")
    return key, starts[kept]


def collect(spec_folders):
    """Rows of every table, from every run folder of the converter benches."""
    tables = {table: {} for logs in BENCHES.values() for _, table in logs}
    origin = {}
    for spec in spec_folders:
        if not os.path.isdir(spec):
            raise ValueError(f"{spec}: no such folder")
        for bench, logs in BENCHES.items():
            folder = os.path.join(spec, bench)
            if not os.path.isdir(folder):
                continue
            for run in sorted(os.listdir(folder)):
                where = os.path.join(folder, run)
                if not os.path.isdir(where):
                    continue
                for log, table in logs:
                    path = os.path.join(where, log)
                    if not os.path.isfile(path):
                        raise ValueError(f"{where}: no {log}")
                    key, start = read_log(path)
                    if key in tables[table] and tables[table][key] != start:
                        raise ValueError(f"{path} and {origin[(table, key)]}: two starts for one key {key}")
                    tables[table][key] = start
                    origin[(table, key)] = path
    if not any(tables.values()):
        raise ValueError("no run folder of a converter bench under " + ", ".join(spec_folders))
    return tables


def number(text):
    """A number as ngspice's compose reads it: a negative one in parentheses."""
    return f"({text})" if text.startswith("-") else text


def key_text(value):
    return f"{value:g}"


def write_table(path, table, rows, run):
    lines = [f"* Stored starts of {table}: written by bench/starts.py from {run}, do not edit by hand",
             "* Each row: supply (V), temperature (C), mismatch switch, seed, then the kept trial's",
             "* " + ", ".join(FIELDS) + " (bench/settle.spice)"]
    if rows:
        lines.append(".control")
        lines.append(f"set stored_fields = {4 + len(FIELDS)}")
        lines.append("compose stored_starts values")
        for key in sorted(rows):
            values = [number(key_text(value)) for value in key] + [number(value) for value in rows[key]]
            lines.append("+ " + " ".join(values))
        lines.append(".endc")
    else:
        lines.append("* no run of this bench was read, so no row is stored")
    with open(path, "w", encoding="utf-8") as out:
        out.write("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description="Write bench/starts/*.spice from the logs of signoff runs.")
    parser.add_argument("spec", nargs="+", help="spec folders of runs, such as build/signoff/roundstep_buck/spec")
    parser.add_argument("--run", required=True, help="the runs that made the logs, as the tables name them")
    parser.add_argument("--out", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "starts"),
                        help="folder of the tables (bench/starts)")
    args = parser.parse_args(argv)
    try:
        tables = collect(args.spec)
    except ValueError as error:
        print(f"starts: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    for table, rows in sorted(tables.items()):
        write_table(os.path.join(args.out, f"{table}.spice"), table, rows, args.run)
        print(f"starts: {table}: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
