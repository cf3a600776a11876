#!/usr/bin/env python3
# Crossing-corner report

import argparse
import csv
import re
import sys
import tomllib
from collections import OrderedDict
from pathlib import Path

# Longest benches first, so that two runs at a time end close together
ORDER = ["deadtime", "steady_1v8", "taps", "ea_loop", "startup"]

BLOCKS = {
    "startup": "bias",
    "ea_loop": "error_amp, compensator",
    "taps": "timing_core delay lines",
    "deadtime": "timing_core interlock, predriver, power_segment, decap",
    "steady_1v8": "ramp, comparator",
}

ERROR_PATTERN = re.compile(r"error:|not converge|singular matrix|timestep too small|not given", re.IGNORECASE)


def load(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def read_configuration(path):
    """Crossing corners, benches and rows of the configuration, without the included corners."""
    document = load(path)
    included = load(document["include"]) if "include" in document else {}
    included_names = {corner["name"] for corner in included.get("corner", [])}
    corners = [corner for corner in document.get("corner", []) if corner["name"] not in included_names]
    benches = [bench["name"] for bench in document.get("bench", [])]
    rows = included.get("spec", []) + document.get("spec", [])
    return corners, benches, rows


def corner_reasons(path):
    """Comment block above each [[corner]]: its label and the reason below the label."""
    reasons = {}
    comments = []
    lines = Path(path).read_text().splitlines()
    for number, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("#"):
            comments.append(stripped.lstrip("#").strip())
        elif stripped == "[[corner]]":
            name = ""
            for following in lines[number + 1:]:
                match = re.match(r'\s*name\s*=\s*"([^"]+)"', following)
                if match:
                    name = match.group(1)
                    break
            label = comments[0] if comments else ""
            reasons[name] = (label, " ".join(comments[1:]))
            comments = []
        elif stripped:
            comments = []
    return reasons


def plan(corners, benches):
    ordered = [name for name in ORDER if name in benches] + [name for name in benches if name not in ORDER]
    return [(bench, corner["name"]) for bench in ordered for corner in corners]


def read_values(path):
    """Values of every row in one run folder, with where each came from."""
    values = OrderedDict()
    if not path.exists():
        return values
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], []).append((float(record["value"]), record["where"]))
    return values


def read_log(path):
    """Command, exit status, run time and the row lines of a run's console log."""
    result = {"command": "", "exit": None, "wall": None, "cpu": None, "lines": []}
    if not path.exists():
        return result
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("command: "):
            result["command"] = line[len("command: "):]
        elif line.startswith("time: "):
            match = re.match(r"time: ([\d.]+) s wall, ([\d.]+) s user, ([\d.]+) s system, exit (\d+)", line)
            if match:
                result["wall"] = float(match.group(1))
                result["cpu"] = float(match.group(2)) + float(match.group(3))
                result["exit"] = int(match.group(4))
        else:
            result["lines"].append(line)
    return result


def run_errors(folder):
    """Error lines of the ngspice and post-script logs under a run folder, once each."""
    found = []
    for log in sorted(folder.glob("spec/*/*/run.log")) + sorted(folder.glob("spec/*/*/post.log")):
        for line in log.read_text(errors="replace").splitlines():
            text = f"{log.parent.name}: {line.strip()}"
            if ERROR_PATTERN.search(line) and text not in found:
                found.append(text)
    return found


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g} {unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g} {unit}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def worst(row, values):
    """The value farthest on the failing side of the row, and where it came from."""
    if "min" in row:
        return min(values, key=lambda item: item[0])
    return max(values, key=lambda item: item[0])


def figure_text(row, values):
    unit = row.get("unit", "")
    value, where = worst(row, values)
    place = " ".join(where.split()[1:])
    text = f"{value:.4g} {unit}" + (f" ({place})" if place else "")
    numbers = [item[0] for item in values]
    if len(numbers) > 1:
        text += f", {min(numbers):.4g} to {max(numbers):.4g} over {len(numbers)} values"
    return text


def judge(row, values, named_corners):
    if not values:
        return "no figure"
    if named_corners:
        return f"not judged ({', '.join(named_corners)} only)"
    met = all(meets(row, value) for value, _ in values)
    status = "met" if met else "missed"
    return status + (" (stretch)" if row.get("stretch") else "")


def bench_rows(rows, bench):
    """Rows that the bench's figures feed, without the mismatch rows."""
    return [row for row in rows if row["figure"].split(".")[0] == bench and not row.get("samples")]


def corner_text(corner):
    passives = corner.get("res", "typical")
    if corner.get("cap", passives) != passives:
        passives += f", cap {corner['cap']}"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res and cap {passives}"


def duration(seconds):
    if seconds < 120:
        return f"{seconds:.0f} s"
    return f"{seconds / 60:.0f} min" if seconds < 3600 else f"{seconds / 3600:.1f} h"


def report(configuration, runs):
    corners, benches, rows = read_configuration(configuration)
    reasons = corner_reasons(configuration)
    pairs = plan(corners, benches)
    misses = []
    total_wall = total_cpu = 0.0
    out = ["<!-- Generated by crossings/report.py from the runs of `make crossings`; "
           "edit the script or the configuration, not this file. -->", "",
           "# Crossing corners", "",
           f"This file is generated by `crossings/report.py` from the runs of `make crossings` in `{runs}`.", "",
           "The three CI corners tie each process corner to one end of the supply and temperature ranges: "
           "slow devices at 2.7 V and -20 C, fast devices at 4.2 V and 85 C. "
           "The specification allows every combination of VIN from 2.7 to 4.2 V, temperature from -20 to 85 C, "
           "the kit's process corners and its resistor and capacitor corners. "
           "The crossings below take the combinations that the CI corners leave out and that move a block "
           "the other way: slow devices at the high supply, fast devices at the low supply, passives against "
           "the transistors, and the skewed process corners. "
           f"Each block is run on its shortest bench at every crossing, outside CI, from `{configuration}`. "
           "The taps and deadtime rows hold at -20 and 85 C at every corner, so those two benches run at both "
           "temperatures in place of the corner's own. "
           "Rows that the specification sets at the typical corner alone are printed but not judged, and the "
           "mismatch rows are not run here.", "",
           "| Corner | Process, supply, temperature, passives | Reason |",
           "|---|---|---|"]
    for corner in corners:
        label, reason = reasons.get(corner["name"], ("", ""))
        out.append(f"| {corner['name']} | {corner_text(corner)} | {(label + '. ' + reason).strip('. ')} |")
    out += ["", "In the kit's g5v0d10v5 models, sf has the fast NMOS and the slow PMOS, and fs the reverse."]

    # one section per corner
    for corner in corners:
        name = corner["name"]
        out += ["", f"## {name}", "", corner_text(corner) + ".", "", "```"]
        logs = {}
        for bench, place in pairs:
            if place != name:
                continue
            logs[bench] = read_log(runs / "logs" / f"{bench}_{name}.log")
            out.append(logs[bench]["command"] or f"(no run of {bench})")
        out += ["```", "", "| Bench | Blocks | Row | Limit | Figure | Status | Run time |",
                "|---|---|---|---|---|---|---|"]
        for bench in [item for item, place in pairs if place == name]:
            folder = runs / name / bench
            values = read_values(folder / "spec" / "values.csv")
            log = logs[bench]
            if log["wall"] is not None:
                total_wall += log["wall"]
                total_cpu += log["cpu"]
                run_time = duration(log["wall"])
            else:
                run_time = "–"
            for row in bench_rows(rows, bench):
                entries = values.get(row["name"], [])
                status = judge(row, entries, row.get("corners"))
                figure = figure_text(row, entries) if entries else "–"
                out.append(f"| {bench} | {BLOCKS.get(bench, '')} | {row['name']} | {limit_text(row)} | "
                           f"{figure} | {status} | {run_time} |")
                judged = not row.get("stretch") and not row.get("corners")
                if judged and status in ("missed", "no figure"):
                    misses.append((name, bench, row, entries, folder, log))

    # list every miss with what its logs say
    out += ["", "## Misses", ""]
    if not misses:
        out.append("Every judged row is met at every crossing.")
    else:
        out += ["Rows that are missed or give no figure, with the lines of the run's logs that say why.", "",
                "| Corner | Bench | Rows | What the logs say |", "|---|---|---|---|"]
        runs_missed = OrderedDict()
        for name, bench, row, entries, folder, log in misses:
            runs_missed.setdefault((name, bench), []).append((row, entries, folder, log))
        for (name, bench), items in runs_missed.items():
            folder, log = items[0][2], items[0][3]
            rows_text = "<br>".join(f"{row['name']}: " + (figure_text(row, entries) if entries else "no figure")
                                    for row, entries, _, _ in items)
            names = [row["name"] for row, _, _, _ in items]
            said = [line for line in log["lines"] if line.startswith("row ") and line.split(",")[0][4:] in names]
            errors = run_errors(folder)
            if errors:
                said = [line for line in said if "not measured" not in line]
            said += errors
            if log["exit"] not in (None, 0):
                said.append(f"signoff exit {log['exit']}")
            text = "<br>".join(dict.fromkeys(line.strip().replace("|", "/") for line in said)) or "–"
            out.append(f"| {name} | {bench} | {rows_text} | {text} |")

    out += ["", f"The {len(pairs)} runs took {duration(total_wall)} of simulation time added up and "
            f"{duration(total_cpu)} of CPU time, two at a time with one ngspice thread each."]
    return "\n".join(out) + "\n", misses


def main(argv):
    parser = argparse.ArgumentParser(description="Plan the crossing runs, or write doc/crossings.md from them.")
    parser.add_argument("configuration", help="signoff configuration with the crossing corners")
    parser.add_argument("--plan", action="store_true", help="print one 'bench corner' line for each run")
    parser.add_argument("--runs", default="build/crossings", help="folder of the runs")
    parser.add_argument("--output", default="doc/crossings.md", help="file to write")
    options = parser.parse_args(argv)

    corners, benches, _ = read_configuration(options.configuration)
    if not corners:
        sys.exit(f"crossings: no corner in {options.configuration} beyond its included ones")
    if options.plan:
        for bench, corner in plan(corners, benches):
            print(bench, corner)
        return

    print(f"crossings: reading the runs in {options.runs}")
    text, misses = report(options.configuration, Path(options.runs))
    Path(options.output).write_text(text)
    print(f"crossings: wrote {options.output}, {len(misses)} missed rows")


if __name__ == "__main__":
    main(sys.argv[1:])
