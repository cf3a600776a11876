# Shared test helpers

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

NS = 1e-9
US = 1e-6
PERIOD = 500 * NS
VIN = 3.6
SEGMENTS = 5

# On-chip rails sit away from the board levels, so that a gate measured against the wrong
# rail crosses 0.5 V at a visibly different time on the 1 V/ns gate ramps used here.
VIN_CHIP = 3.4
GND_CHIP = 0.15
GATE_SLOPE = 1.0 / NS


class Case:
    """Folder of synthetic wrdata files for one test, and a runner for the scripts."""

    def __init__(self, folder):
        self.folder = folder

    def path(self, name):
        return os.path.join(self.folder, name)

    def write(self, name, columns):
        names = list(columns)
        table = np.column_stack([columns[key] for key in names])
        with open(self.path(name), "w") as stream:
            stream.write(" ".join(f"{key:<16}" for key in names) + "\n")
            for row in table:
                stream.write(" ".join(f"{value: .8e}" for value in row) + "\n")
        return self.path(name)

    def replace_line(self, name, line, text):
        """Put text in place of one line of a written file (0 is the header)."""
        with open(self.path(name)) as stream:
            lines = stream.readlines()
        lines[line] = text + "\n"
        with open(self.path(name), "w") as stream:
            stream.writelines(lines)

    def run(self, script, *arguments):
        environment = dict(os.environ, SIGNOFF_DIR=self.folder, OPENBLAS_NUM_THREADS="1")
        result = subprocess.run([sys.executable, os.path.join("measure", f"{script}.py"), *arguments],
                                cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
        result.figures = figures(result.stdout)
        return result


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", line.strip())
        assert match, f"stray line on stdout: {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def passes(result):
    assert result.returncode == 0, result.stderr
    assert "Traceback" not in result.stderr
    return result.figures


def fails(result, words=""):
    """Check that a run failed cleanly: non-zero exit, no figure, one error line naming words."""
    assert result.returncode != 0, result.stdout
    assert result.stdout.strip() == "", result.stdout
    assert "Traceback" not in result.stderr, result.stderr
    errors = [line for line in result.stderr.splitlines() if "error:" in line]
    assert len(errors) == 1, result.stderr
    assert words.lower() in errors[0].lower(), errors[0]


@pytest.fixture
def case(request):
    module = os.path.splitext(os.path.basename(request.node.fspath))[0]
    folder = os.path.join(CASES, module, re.sub(r"[^\w.-]+", "_", request.node.name).strip("_"))
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    return Case(folder)


# Piecewise-linear signals

def grid(*point_lists, end=None):
    """Time grid holding every corner of the given waveforms."""
    times = np.unique(np.array([point[0] for points in point_lists for point in points]))
    if end is not None:
        times = times[(times >= 0.0) & (times <= end)]
    return times


def sample(points, times):
    corner_times, values = zip(*sorted(points))
    return np.interp(times, corner_times, values)


def clock_points(edges, end, high=VIN, edge=1 * NS):
    """CLK corners crossing high/2 upward at each time in edges, high for half a period."""
    points = [(0.0, 0.0)]
    for instant in edges:
        points += [(instant - edge / 2, 0.0), (instant + edge / 2, high),
                   (instant + PERIOD / 2 - edge / 2, high), (instant + PERIOD / 2 + edge / 2, 0.0)]
    points.append((end, 0.0))
    return [point for point in points if 0.0 <= point[0] <= end]


def drive_points(intervals, end, high):
    """Gate drive corners crossing 0.5 V upward at each on time and downward at each off time.

    An on time of None means on from the start, an off time of None on to the end.
    """
    rise = 0.5 / GATE_SLOPE
    fall = (high - 0.5) / GATE_SLOPE
    points = []
    for on, off in intervals:
        if on is None:
            points.append((0.0, high))
        else:
            points += [(on - rise, 0.0), (on - rise + high / GATE_SLOPE, high)]
        if off is None:
            points.append((end, high))
        else:
            points += [(off - fall, high), (off - fall + high / GATE_SLOPE, 0.0)]
    if not intervals or intervals[0][0] is not None:
        points.insert(0, (0.0, 0.0))
    if not intervals or intervals[-1][1] is not None:
        points.append((end, 0.0))
    return points


def bump(center, height, width=1 * NS):
    return [(center - width, 0.0), (center, height), (center + width, 0.0)]


def converter(schedule, end, edges=(), ground=(), extra=None):
    """wrdata columns of a power stage with on-chip rails and, if edges are given, CLK.

    schedule maps (side, segment) to (on, off) intervals of the 0.5 V gate-drive crossings,
    ground lists (time, height) bumps on the on-chip ground, and extra maps more vector
    names to their corners.
    """
    extra = extra or {}
    drives = {key: drive_points(schedule.get(key, []), end, VIN_CHIP)
              for key in [(side, k) for side in ("hs", "ls") for k in range(SEGMENTS)]}
    ground_points = [(0.0, 0.0), (end, 0.0)] + [point for center, height in ground
                                                 for point in bump(center, height)]
    clock = clock_points(edges, end) if len(edges) else [(0.0, 0.0), (end, 0.0)]
    times = grid(*drives.values(), ground_points, clock, *extra.values(), end=end)
    vin = np.full(times.size, VIN_CHIP)
    gnd = GND_CHIP + sample(ground_points, times)
    columns = {"time": times, "clk": sample(clock, times), "vin": vin, "vss": gnd}
    for k in range(SEGMENTS):
        columns[f"hs{k}"] = vin - sample(drives[("hs", k)], times)
    for k in range(SEGMENTS):
        columns[f"ls{k}"] = gnd + sample(drives[("ls", k)], times)
    for name, points in extra.items():
        columns[name] = sample(points, times)
    return columns


def staggered(cycles, first=100 * NS, ls_to_hs=1.7 * NS, hs_to_ls=2.5 * NS, high_time=240 * NS,
              step=1 * NS, overrides=None):
    """Schedule of a converter that starts low-side on and switches once a cycle.

    CLK edge n is at first + n PERIOD. The low side turns off segment by segment from 5 ns
    after the edge, the high side follows after ls_to_hs, turns off high_time later, and the
    low side follows after hs_to_ls. ls_to_hs and hs_to_ls may be lists, one value a cycle.
    overrides maps (side, segment, cycle) to a replacement (on, off) or None to drop it.
    """
    edges = first + PERIOD * np.arange(cycles + 1)
    per_cycle = lambda value, n: value[n] if np.ndim(value) else value
    schedule = {(side, k): [] for side in ("hs", "ls") for k in range(SEGMENTS)}
    ls_on = [None] * SEGMENTS
    for n in range(cycles):
        ls_off = edges[n] + 5 * NS
        hs_on = ls_off + (SEGMENTS - 1) * step + per_cycle(ls_to_hs, n)
        hs_off = hs_on + high_time
        next_ls_on = hs_off + (SEGMENTS - 1) * step + per_cycle(hs_to_ls, n)
        for k in range(SEGMENTS):
            schedule[("ls", k)].append((ls_on[k], ls_off + k * step, n))
            schedule[("hs", k)].append((hs_on + k * step, hs_off + k * step, n))
            ls_on[k] = next_ls_on + k * step
    for k in range(SEGMENTS):
        schedule[("ls", k)].append((ls_on[k], None, cycles))

    # apply the per-cycle replacements
    overrides = overrides or {}
    for key, intervals in schedule.items():
        kept = []
        for on, off, n in intervals:
            replacement = overrides.get((*key, n), (on, off))
            if replacement is not None:
                kept.append(replacement)
        schedule[key] = kept
    return schedule, edges
