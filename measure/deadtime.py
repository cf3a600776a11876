#!/usr/bin/env python3
# Dead time and edge bounce

import sys

import numpy as np

import waveform
from waveform import MeasureError

NAME = "deadtime"
BOUNCE_BEFORE = 2e-9
BOUNCE_AFTER = 10e-9
RANGES = "1v8,1v0"

# Crossings come from interpolated samples, so a dead time within a picosecond of zero
# is taken as zero and fails like an overlap.
ZERO_DEAD_TIME = 1e-12


def side_transitions(events):
    """Times at which a side goes from no segment on to some on (rising) and back (falling)."""
    merged = []
    count = 0
    for turn_on, turn_off, initially_on in events:
        count += int(initially_on)
        merged += [(t, 1) for t in turn_on] + [(t, -1) for t in turn_off]

    # process turn-offs first at equal times, so a zero dead time is not an overlap
    merged.sort(key=lambda item: (item[0], item[1]))
    rising, falling = [], []
    for instant, change in merged:
        before = count
        count += change
        if before == 0 and count > 0:
            rising.append(instant)
        elif before > 0 and count == 0:
            falling.append(instant)
    return np.array(rising), np.array(falling), count


def side_edges(events):
    turn_on = np.sort(np.concatenate([item[0] for item in events]))
    turn_off = np.sort(np.concatenate([item[1] for item in events]))
    return turn_on, turn_off


def is_on_at(instant, rising, falling, initially_on):
    """Whether a side has a segment on at instant, given its own transitions."""
    last_rise = rising[rising <= instant].max(initial=-np.inf)
    last_fall = falling[falling <= instant].max(initial=-np.inf)
    if last_rise == -np.inf and last_fall == -np.inf:
        return initially_on

    # a fall at the same instant counts first, as in side_transitions
    return last_rise >= last_fall


def hand_overs(time, start, off_side, on_side):
    """Dead times and bounce windows of every hand-over from off_side to on_side in the window."""
    off_rising, off_falling, _ = off_side["transitions"]
    on_rising, on_falling, _ = on_side["transitions"]
    off_turn_on, off_turn_off = off_side["edges"]
    on_turn_on, on_turn_off = on_side["edges"]
    results = []
    for first_on in on_rising[on_rising >= start]:

        # find the turning-off side's last turn-off
        # An overlap counts from first_on until either side is off again, so that a short
        # turn-on inside the other side's on-time reads as its own length.
        if is_on_at(first_on, off_rising, off_falling, off_side["initially_on"]):
            later = off_falling[off_falling > first_on]
            if later.size == 0:
                raise MeasureError(f"both sides stay on from {first_on:g} s to the end of the data")
            last_off = later[0]
            overlap_end = min(last_off, on_falling[on_falling > first_on].min(initial=np.inf))
        else:
            earlier = off_falling[off_falling <= first_on]
            if earlier.size == 0:
                continue
            last_off = earlier[-1]
            own_fall = on_falling[on_falling < first_on]
            if own_fall.size and own_fall[-1] > last_off:
                continue
            overlap_end = last_off

        # bound the turn-off train and the turn-on train
        train_start = off_turn_on[off_turn_on < last_off].max(initial=-np.inf)
        first_off = off_turn_off[(off_turn_off > train_start) & (off_turn_off <= last_off)][0]
        next_off = on_turn_off[on_turn_off > first_on].min(initial=np.inf)
        last_on = on_turn_on[(on_turn_on >= first_on) & (on_turn_on < next_off)][-1]
        low = min(first_off, first_on) - BOUNCE_BEFORE
        high = max(last_on, last_off) + BOUNCE_AFTER
        results.append((first_on - overlap_end, low, high, first_on))
    return results


def check_every_segment_on(events, start):
    for (side, k), (turn_on, _, _) in events.items():
        if not np.any(turn_on >= start):
            raise MeasureError(f"{side.upper()} segment {k} never turns on after {start:g} s")


def measure(columns, start):
    time = columns["time"]
    waveform.check_window(time, start)
    events = waveform.all_switch_events(columns)
    check_every_segment_on(events, start)
    sides = {}
    for side in ("hs", "ls"):
        side_events = [events[(side, k)] for k in range(waveform.SEGMENTS)]
        sides[side] = {
            "transitions": side_transitions(side_events),
            "edges": side_edges(side_events),
            "initially_on": any(item[2] for item in side_events),
        }

    # collect hand-overs in both directions
    figures = {}
    directions = (("hs", "ls", "hs_to_ls_ns", "bounce_hs_off_mv"),
                  ("ls", "hs", "ls_to_hs_ns", "bounce_ls_off_mv"))
    dead_times = {}
    bounces = {}
    currents = {}
    for off_side, on_side, dead_name, bounce_name in directions:
        found = hand_overs(time, start, sides[off_side], sides[on_side])
        label = f"{off_side.upper()} to {on_side.upper()}"
        if not found:
            raise MeasureError(f"no {label} hand-over after {start:g} s")
        worst = min(found, key=lambda item: item[0])
        waveform.log(NAME, f"{len(found)} {label} hand-overs, smallest dead time "
                           f"{worst[0] * 1e9:.3f} ns at {worst[3]:g} s")

        # refuse an overlap or a zero dead time
        if worst[0] <= ZERO_DEAD_TIME:
            raise MeasureError(f"shoot-through: {label} dead time {worst[0] * 1e9:.3f} ns "
                               f"at {worst[3]:g} s")

        # keep only bounce windows that the data covers
        covered = [item for item in found if item[1] >= time[0] and item[2] <= time[-1]]
        if len(covered) < len(found):
            waveform.log(NAME, f"{len(found) - len(covered)} {label} bounce window(s) run past the data")
        if not covered:
            raise MeasureError(f"no {label} bounce window lies inside the data")
        dead_times[dead_name] = worst[0] * 1e9
        currents[f"il_{off_side}_to_{on_side}_ma"] = waveform.value_at(time, columns["il"], worst[3]) * 1e3
        bounces[bounce_name] = max(waveform.peak_to_peak(time, columns["vss"], low, high)
                                   for _, low, high, _ in covered) * 1e3

    figures["min_ns"] = min(dead_times.values())
    figures.update(dead_times)
    figures.update(bounces)
    figures.update(currents)
    return figures


def range_columns(columns, label):
    """Columns of one range, with the range label taken off the vector names."""
    suffix = f"_{label}"
    found = {"time": columns["time"]}
    found.update({name[:-len(suffix)]: values for name, values in columns.items() if name.endswith(suffix)})
    return found


def main(argv):
    parser = waveform.parser(NAME, "Dead time between the high-side and low-side segments and the ground bounce of each edge.")
    parser.add_argument("--file", help="wrdata file, relative to SIGNOFF_DIR (default deadtime.txt)")
    parser.add_argument("--start", type=float, default=0.0, help="window start in seconds")
    parser.add_argument("--ranges", default=RANGES,
                        help=f"comma-separated range labels; vector NAME of range R is NAME_R (default {RANGES})")
    options = parser.parse_args(argv)
    labels = [label.strip() for label in options.ranges.split(",")]
    if not all(labels) or len(set(labels)) != len(labels):
        raise MeasureError(f"--ranges {options.ranges!r} must list distinct, non-empty labels")

    # read every range's vectors
    path = waveform.data_path("deadtime.txt", options.file)
    waveform.log(NAME, f"reading {path}")
    vectors = waveform.gate_vectors() + ["il"]
    columns = waveform.load(path, [f"{name}_{label}" for label in labels for name in vectors])

    # measure every range before printing any figure
    results = []
    for label in labels:
        waveform.log(NAME, f"range {label}")
        try:
            figures = measure(range_columns(columns, label), options.start)
        except MeasureError as error:
            raise MeasureError(f"range {label}: {error}") from None
        results.append({name if name == "min_ns" else f"{name}_{label}": value
                        for name, value in figures.items()})
    for figures in results:
        waveform.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(NAME, main))
