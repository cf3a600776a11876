#!/usr/bin/env python3
# Results table of the README from a signoff run

import argparse
import csv
import sys
import tomllib
from collections import OrderedDict

CORNERS = ["tt", "ss_cold", "ff_hot"]
BEGIN = "<!-- results table: written by doc/results.py, do not edit by hand -->"
END = "<!-- end of results table -->"


def read_values(path):
    """Values of every row by corner, in the order of the file."""
    rows = OrderedDict()
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].replace(",", " ").split()[0]
            entry = rows.setdefault(record["row"], {"unit": record["unit"], "netlist": record["netlist"],
                                                    "values": {}})
            entry["values"].setdefault(corner, []).append(float(record["value"]))
    return rows


def read_limits(path):
    """[[spec]] rows of a limits or configuration file, by name."""
    with open(path, "rb") as stream:
        document = tomllib.load(stream)
    return OrderedDict((row["name"], row) for row in document.get("spec", []))


def limit_text(limit):
    unit = limit.get("unit", "")
    parts = []
    if "min" in limit:
        parts.append(f"at least {limit['min']} {unit}")
    if "max" in limit:
        parts.append(f"at most {limit['max']} {unit}")
    return ", ".join(parts)


def cell(values, unit):
    if not values:
        return "–"
    if len(values) == 1:
        return f"{values[0]:.4g} {unit}"
    return f"{min(values):.4g} to {max(values):.4g} {unit} ({len(values)} runs)"


def table(values, limits, run):
    lines = [BEGIN, "",
             f"Figures from `{run}`; a dash means that the run gave no figure there, and "
             "`signoff/pending` gives the reason for every row that is not met.", "",
             "| Row | Limit | tt | ss_cold | ff_hot | Netlist |",
             "|---|---|---|---|---|---|"]
    for name, limit in limits.items():
        entry = values.get(name, {"netlist": "–", "values": {}})
        unit = limit.get("unit", "")
        text = limit_text(limit) + (" (stretch)" if limit.get("stretch") else "")
        cells = [cell(entry["values"].get(corner, []), unit) for corner in CORNERS]
        lines.append(f"| {name} | {text} | " + " | ".join(cells) + f" | {entry['netlist']} |")
    lines += ["", END]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the README's results table from values.csv of a signoff run.")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--limits", action="append", required=True, help="limits or configuration file, repeatable")
    parser.add_argument("--run", required=True, help="the command that made the values, as the table names it")
    parser.add_argument("--readme", default="README.md", help="file whose table is replaced")
    options = parser.parse_args(argv)

    print(f"results: reading {options.values}")
    values = read_values(options.values)
    limits = OrderedDict()
    for path in options.limits:
        limits.update(read_limits(path))
    if not limits:
        sys.exit("results: no [[spec]] row in the limits files")

    with open(options.readme) as stream:
        text = stream.read()
    if BEGIN not in text or END not in text:
        sys.exit(f"results: {options.readme} has no results-table markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(options.readme, "w") as stream:
        stream.write(head + table(values, limits, options.run) + tail)
    print(f"results: wrote {len(limits)} rows into {options.readme}")


if __name__ == "__main__":
    main(sys.argv[1:])
