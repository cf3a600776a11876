# Waveform reading and edge finding

import argparse
import os
import sys
import warnings

import numpy as np

ON_LEVEL = 0.5
SEGMENTS = 5
MIN_CLOCK_SWING = 1.0
LONG_PERIOD = 1.5
DRIFT_LIMIT_MA = 0.5


class MeasureError(Exception):
    pass


def log(name, message):
    print(f"{name}: {message}", file=sys.stderr, flush=True)


def data_path(default_name, given=None):
    """Resolve a wrdata file name against SIGNOFF_DIR, or the working folder where it is not set."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    name = given if given else default_name
    if os.path.isabs(name):
        return name
    return os.path.join(folder, name)


def load(path, required):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    try:
        with open(path, "r", encoding="ascii", errors="replace") as stream:
            header = stream.readline()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    # check the vector names
    names = header.split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the first line must list the vectors, starting with time")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name appears twice in the first line")
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing vector(s) {', '.join(missing)}")

    # parse the rows
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            table = np.loadtxt(path, skiprows=1, ndmin=2, dtype=float, comments=None)
    except ValueError as error:
        raise MeasureError(f"{path}: {bad_line(path, len(names)) or f'unreadable data ({error})'}") from None
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    if table.shape[1] != len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns but {len(names)} vector names")

    # keep the needed vectors and check them
    columns = {name: table[:, names.index(name)] for name in ["time"] + list(required)}
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            row = int(np.argmin(np.isfinite(values))) + 2
            raise MeasureError(f"{path}: {name} is not a finite number on line {row}")
    if np.any(np.diff(columns["time"]) < 0):
        row = int(np.argmax(np.diff(columns["time"]) < 0)) + 3
        raise MeasureError(f"{path}: time runs backwards on line {row}")
    if columns["time"][-1] <= columns["time"][0]:
        raise MeasureError(f"{path}: time does not advance")
    return columns


def bad_line(path, width):
    """Describe the first data line that does not hold width numbers, or return None."""
    with open(path, "r", encoding="ascii", errors="replace") as stream:
        stream.readline()
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                return f"line {number} has {len(fields)} fields, the first line names {width}"
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    return f"line {number} holds {field[:20]!r}, which is not a number"
    return None


def crossings(time, values, level, rising):
    """Times at which values cross level upward (rising) or downward, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    step = values[index + 1] - values[index]
    fraction = (level - values[index]) / step
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, values, instant):
    return float(np.interp(instant, time, values))


def span(time, values, start, end):
    """Samples strictly inside (start, end) with interpolated end points added."""
    inside = (time > start) & (time < end)
    span_time = np.concatenate(([start], time[inside], [end]))
    span_values = np.concatenate(([value_at(time, values, start)], values[inside],
                                  [value_at(time, values, end)]))
    return span_time, span_values


def integral(time, values, start, end):
    """Trapezoid integral of values over [start, end] on the simulator grid."""
    span_time, span_values = span(time, values, start, end)
    return float(np.sum(0.5 * (span_values[1:] + span_values[:-1]) * np.diff(span_time)))


def output_drift(time, vout, capacitance, start, end):
    """Current through the output capacitor from the output's change between two instants, in mA."""
    return capacitance * (value_at(time, vout, end) - value_at(time, vout, start)) / (end - start) * 1e3


def check_drift(drift_ma, label=""):
    """Fail a window whose output moves by more than the drift rule."""
    if abs(drift_ma) > DRIFT_LIMIT_MA:
        prefix = f"{label}: " if label else ""
        raise MeasureError(f"{prefix}the output has not settled: it moves by {drift_ma:.3f} mA through the "
                           f"output capacitor, more than {DRIFT_LIMIT_MA} mA")


def peak_to_peak(time, values, start, end):
    _, span_values = span(time, values, start, end)
    return float(np.max(span_values) - np.min(span_values))


def clock_edges(time, clock):
    """Rising CLK edges, taken halfway between its lowest and highest samples."""
    low, high = float(np.min(clock)), float(np.max(clock))

    # refuse a stuck CLK, whose coupled noise would otherwise pass for edges
    if high - low < MIN_CLOCK_SWING:
        raise MeasureError(f"CLK swings by {high - low:.3g} V, less than {MIN_CLOCK_SWING} V")
    edges = crossings(time, clock, 0.5 * (low + high), rising=True)
    if edges.size == 0:
        raise MeasureError("CLK has no rising edge")
    return edges


def missing_edges(edges, begin, end):
    """CLK edges missing between begin and end, judged against the median period."""
    period = float(np.median(np.diff(edges)))
    missing = 0
    for gap in np.diff(edges):
        if gap > LONG_PERIOD * period:
            missing += int(round(gap / period)) - 1
    for gap in (edges[0] - begin, end - edges[-1]):
        if gap > LONG_PERIOD * period:
            missing += int(np.floor(gap / period - 0.5))
    return missing


def check_window(time, start, end=None):
    if start < time[0]:
        raise MeasureError(f"the window starts at {start:g} s, before the data at {time[0]:g} s")
    if end is not None and end > time[-1]:
        raise MeasureError(f"the window ends at {end:g} s, after the data at {time[-1]:g} s")
    if start >= (time[-1] if end is None else end):
        raise MeasureError(f"the window starting at {start:g} s is empty")


def gate_names(side):
    return [f"{side}{k}" for k in range(SEGMENTS)]


def gate_vectors():
    return ["vin", "vss"] + gate_names("hs") + gate_names("ls")


def drive(columns, side, segment):
    """Gate drive of one power device against its own on-chip rail."""
    if side == "hs":
        return columns["vin"] - columns[f"hs{segment}"]
    return columns[f"ls{segment}"] - columns["vss"]


def switch_events(columns, side, segment):
    """Turn-on and turn-off times of one power device."""
    time = columns["time"]
    gate = drive(columns, side, segment)
    return (crossings(time, gate, ON_LEVEL, rising=True),
            crossings(time, gate, ON_LEVEL, rising=False),
            bool(gate[0] > ON_LEVEL))


def all_switch_events(columns):
    return {(side, k): switch_events(columns, side, k)
            for side in ("hs", "ls") for k in range(SEGMENTS)}


def print_figures(figures):
    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        raise MeasureError(f"{', '.join(broken)} is not a finite number")
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def parser(name, description):
    return argparse.ArgumentParser(prog=f"measure/{name}.py", description=description)


def run(name, main, argv=None):
    """Run a measurement and turn a MeasureError into one message and exit code 2."""
    try:
        status = main(sys.argv[1:] if argv is None else argv)
    except MeasureError as error:
        log(name, f"error: {error}")
        return 2
    return status or 0
