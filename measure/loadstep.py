#!/usr/bin/env python3
# Load-step undershoot and settling

import sys

import numpy as np

import waveform
from waveform import MeasureError

NAME = "loadstep"
BEFORE = 2e-6
BAND = 0.01
MIN_STEP = 0.2
MIN_RIPPLE = 0.2e-3


def check_step(time, load, step, end):
    """Require a rise in the load current after step against its mean before it."""
    before = waveform.integral(time, load, step - BEFORE, step) / BEFORE
    after = waveform.integral(time, load, step, end) / (end - step)
    rise = after - before
    waveform.log(NAME, f"load {before * 1e3:.2f} mA before the step, {after * 1e3:.2f} mA mean after it")
    if rise <= MIN_STEP * max(abs(before), abs(after)) or rise <= 1e-6:
        raise MeasureError(f"no load step is seen in iload at {step:g} s")
    return rise


def settle_time(time, vout, step, end, level):
    """Time after step from which vout stays within BAND of level up to end, or None."""
    span_time, span_vout = waveform.span(time, vout, step, end)
    error = np.abs(span_vout - level) - BAND * abs(level)
    if error[-1] > 0.0:
        return None
    outside = np.nonzero(error > 0.0)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    fraction = error[k] / (error[k] - error[k + 1])
    return span_time[k] + fraction * (span_time[k + 1] - span_time[k]) - step


def measure(columns, step, end, output_capacitance, period=500e-9):
    time, vout = columns["time"], columns["vout"]
    end = time[-1] if end is None else end
    waveform.check_window(time, step - BEFORE, end)
    if end <= step:
        raise MeasureError(f"the end {end:g} s is not after the step at {step:g} s")
    rise = check_step(time, columns["iload"], step, end)

    # require a settled output before the step
    # Compare the means of the two halves of the lead-in rather than its end points, because a
    # point can land on a switching edge of the output ripple. Each half is whole 2 MHz periods.
    middle = step - 0.5 * BEFORE
    early = waveform.integral(time, vout, step - BEFORE, middle)
    late = waveform.integral(time, vout, middle, step)
    drift_ma = output_capacitance * (late - early) / (0.5 * BEFORE) ** 2 * 1e3
    waveform.log(NAME, f"output drift {drift_ma:.4f} mA through the output capacitor before the step")
    if abs(drift_ma) > waveform.DRIFT_LIMIT_MA:
        raise MeasureError(f"the output has not settled before the step: it moves by {drift_ma:.3f} mA "
                           f"through the output capacitor, more than {waveform.DRIFT_LIMIT_MA} mA")

    # require switching ripple in every period of the lead-in
    # The output ripple is 1 to 2 mV at every corner, so a flat output is held by something
    # other than the converter.
    count = int(round(BEFORE / period))
    if count < 1:
        raise MeasureError(f"the {BEFORE:g} s before the step hold no switching period of {period:g} s")
    starts = step - BEFORE + period * np.arange(count)
    ripples = [waveform.peak_to_peak(time, vout, begin, begin + period) for begin in starts]
    flattest = int(np.argmin(ripples))
    waveform.log(NAME, f"output ripple {min(ripples) * 1e3:.3f} to {max(ripples) * 1e3:.3f} mV peak to peak "
                       f"in {count} periods before the step")
    if ripples[flattest] < MIN_RIPPLE:
        raise MeasureError(f"the output is flat before the step: it ripples by {ripples[flattest] * 1e3:.3g} mV "
                           f"peak to peak in the period from {starts[flattest]:g} s, less than "
                           f"{MIN_RIPPLE * 1e3:g} mV, so nothing switches")

    level = waveform.integral(time, vout, step - BEFORE, step) / BEFORE
    _, before = waveform.span(time, vout, step - BEFORE, step)
    _, after = waveform.span(time, vout, step, end)
    undershoot = level - float(np.min(after))
    valley = level - float(np.min(before))
    waveform.log(NAME, f"vout {level:.4f} V before the step, lowest {np.min(after):.4f} V after it, "
                       f"ripple valley {valley * 1e3:.3f} mV below the level")

    # require the output to follow the step
    # No loop that samples at the switching frequency crosses over above half of it, and above
    # crossover the output capacitor alone carries the step. So the step must pull the output
    # below its own ripple valley by at least rise / (2 pi fs/2 C).
    least = rise / (np.pi / period * output_capacitance)
    if undershoot - valley < least:
        raise MeasureError(f"the output does not move with the load step: it falls "
                           f"{(undershoot - valley) * 1e3:.3g} mV below its ripple valley, "
                           f"less than {least * 1e3:.3g} mV")

    settle = settle_time(time, vout, step, end, level)
    if settle is None:
        raise MeasureError("vout is outside 1 % of its level before the step at the end of the run")
    return {"undershoot_mv": undershoot * 1e3, "settle_us": settle * 1e6, "drift_ma": drift_ma}


def main(argv):
    parser = waveform.parser(NAME, "Undershoot and 1 % settling time after a load step.")
    parser.add_argument("--file", help="wrdata file, relative to SIGNOFF_DIR (default loadstep.txt)")
    parser.add_argument("--step", type=float, required=True, help="start of the load step in seconds")
    parser.add_argument("--end", type=float, help="end of the evaluation in seconds (default the end of the data)")
    parser.add_argument("--cout", type=float, default=20e-6, help="output capacitor in farads, for the settling check")
    parser.add_argument("--period", type=float, default=500e-9, help="switching period in seconds")
    options = parser.parse_args(argv)
    if options.period <= 0.0 or options.cout <= 0.0:
        raise MeasureError("--period and --cout must be positive")

    path = waveform.data_path("loadstep.txt", options.file)
    waveform.log(NAME, f"reading {path}")
    columns = waveform.load(path, ["vout", "iload"])
    figures = measure(columns, options.step, options.end, options.cout, options.period)
    waveform.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(NAME, main))
