# Shared test helpers
#
# Every test writes its synthetic wrdata files at run time into its own folder under
# tests/cases/, so nothing there needs to be committed.

import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "measure"))

VIN = 3.6
NS = 1e-9
US = 1e-6


class Case:
    """One test's folder of synthetic inputs and a runner for the scripts."""

    def __init__(self, folder):
        self.folder = folder

    def path(self, name):
        return os.path.join(self.folder, name)

    def write(self, name, columns, order=None):
        names = order or list(columns)
        table = np.column_stack([columns[key] for key in names])
        with open(self.path(name), "w") as stream:
            stream.write(" ".join(f"{key:<15}" for key in names) + "\n")
            for row in table:
                stream.write(" ".join(f"{value: .8e}" for value in row) + "\n")
        return self.path(name)

    def edit(self, name, line, text):
        """Replace one line (0 is the header) of a written file."""
        with open(self.path(name)) as stream:
            lines = stream.readlines()
        lines[line] = text + "\n"
        with open(self.path(name), "w") as stream:
            stream.writelines(lines)

    def drop(self, name, vector, source):
        columns = dict(source)
        del columns[vector]
        return self.write(name, columns)

    def run(self, script, *arguments):
        environment = dict(os.environ, SIGNOFF_DIR=self.folder)
        result = subprocess.run([sys.executable, os.path.join("measure", f"{script}.py"), *arguments],
                                cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
        result.figures = figures(result.stdout)
        return result


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        assert match, f"stray line on stdout: {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture
def case(request):
    folder = os.path.join(CASES, request.node.name.replace("[", "_").replace("]", ""))
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    return Case(folder)


def sample(points, grid):
    """Evaluate a piecewise-linear waveform given as (time, value) corners on grid."""
    times, values = zip(*points)
    return np.interp(grid, times, values)


def corners(*waveforms):
    """Common grid holding every corner of every waveform."""
    return np.unique(np.concatenate([[point[0] for point in points] for points in waveforms]))


def gate_drive(intervals, end, ramp=0.2 * NS, high=VIN):
    """Gate drive corners that cross 0.5 V upward at each interval start and downward at its end."""
    lead = ramp * 0.5 / high
    points = [(0.0, 0.0)]
    for on, off in intervals:
        points += [(on - lead, 0.0), (on - lead + ramp, high), (off - ramp + lead, high), (off + lead, 0.0)]
    points.append((end, 0.0))
    return points


def bump(center, height, width=1.0 * NS):
    """Triangle on the ground rail, centred on center."""
    return [(center - width, 0.0), (center, height), (center + width, 0.0)]


def rail(points, bumps, end):
    """Join a base line and several bumps into one corner list."""
    merged = [(0.0, 0.0), (end, 0.0)] + [point for item in bumps for point in item]
    merged.sort()
    base_times = corners(points)
    return merged, base_times


def power_stage(schedule, end, ground_bumps=(), supply_ripple=0.05, step=None):
    """Gate waveforms of five segments per side with rails that move.

    schedule maps ("hs" or "ls", segment) to a list of (on, off) times of the 0.5 V crossings.
    The high-side gates sit at the moving VIN rail when off and the low-side gates at the
    moving GND rail, so a measurement against the board ground reads wrong edges.
    """
    drives = {key: gate_drive(value, end) for key, value in schedule.items()}
    ground_points = [(0.0, 0.0), (end, 0.0)]
    for center, height in ground_bumps:
        ground_points += bump(center, height)
    ground_points.sort()
    supply_points = [(0.0, VIN), (end / 2, VIN - supply_ripple), (end, VIN)]
    grid = corners(*drives.values(), ground_points, supply_points)
    if step is not None:
        grid = np.unique(np.concatenate([grid, np.arange(0.0, end, step)]))
    vin = sample(supply_points, grid)
    gnd = sample(ground_points, grid)
    columns = {"time": grid, "vin": vin, "gnd": gnd}
    for k in range(5):
        columns[f"hs{k}"] = vin - sample(drives[("hs", k)], grid)
    for k in range(5):
        columns[f"ls{k}"] = gnd + sample(drives[("ls", k)], grid)
    return columns
