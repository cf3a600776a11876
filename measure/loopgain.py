#!/usr/bin/env python3
# Loop gain from injected tones

import sys

import numpy as np

import waveform
from waveform import MeasureError

NAME = "loopgain"
SAMPLE_STEP = 1e-9
MIN_INJECTION = 1e-6


def tone_phasors(time, values, frequencies, start, end):
    """Phasors of the tones from one least-squares fit over [start, end].

    The fit also holds a constant and a straight line, which take up the output's drift and
    most of the slow tail that the tones' start leaves in the window. Read alone, that tail
    leaks into the lowest tone, whose whole periods in the window are few.
    """
    span_time, span_values = waveform.span(time, values, start, end)
    grid = np.linspace(start, end, int(round((end - start) / SAMPLE_STEP)) + 1)
    samples = np.interp(grid, span_time, span_values)
    position = (grid - start) / (end - start)
    columns = [np.ones_like(grid), position]
    for frequency in frequencies:
        angle = 2.0 * np.pi * frequency * grid
        columns += [np.cos(angle), np.sin(angle)]
    solution = np.linalg.lstsq(np.array(columns).T, samples, rcond=None)[0]
    cosines, sines = solution[2::2], solution[3::2]
    return cosines - 1j * sines


def crossings(frequencies, gains):
    """Interpolated frequency and phase margin at every place where |T| passes through 1."""
    magnitude = np.log(np.abs(gains))
    phase = np.unwrap(np.angle(gains))
    position = np.log(frequencies)
    found = []
    for k in range(len(frequencies) - 1):
        if (magnitude[k] >= 0.0) == (magnitude[k + 1] >= 0.0):
            continue
        fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        frequency = np.exp(position[k] + fraction * (position[k + 1] - position[k]))
        angle = np.degrees(phase[k] + fraction * (phase[k + 1] - phase[k]))

        # wrap the margin into (-180, 180] so that a phase past -180 reads negative
        margin = 180.0 + angle
        margin = 180.0 - (180.0 - margin) % 360.0
        found.append((frequency, margin))
    if not found:
        raise MeasureError("no pair of adjacent tones brackets 0 dB of loop gain")
    return found


def measure(columns, start, period, cycles, frequencies, output_capacitance):
    time = columns["time"]
    end = start + cycles * period
    waveform.check_window(time, start, end)
    frequencies = np.sort(np.asarray(frequencies, dtype=float))
    for frequency in frequencies:
        turns = frequency * (end - start)
        if abs(turns - round(turns)) > 1e-3:
            raise MeasureError(f"the tone at {frequency:g} Hz does not fit whole periods into the window")

    # require a settled output
    # Take the end points, which every tone and the switching ripple share, because a mean over
    # part of the window would pick up the tones.
    drift_ma = waveform.output_drift(time, columns["vout"], output_capacitance, start, end)
    waveform.log(NAME, f"output drift {drift_ma:.4f} mA through the output capacitor")
    waveform.check_drift(drift_ma)

    # transform both sides of the injection at every tone
    # T = -V(vout)/V(vsense), which holds for either polarity of the injection source.
    gains = []
    outputs = tone_phasors(time, columns["vout"], frequencies, start, end)
    senses = tone_phasors(time, columns["vsense"], frequencies, start, end)
    for frequency, output, sense in zip(frequencies, outputs, senses):
        if not abs(sense - output) > MIN_INJECTION:
            raise MeasureError(f"no tone is injected between vout and vsense at {frequency:g} Hz")
        gain = -output / sense
        gains.append(gain)
        waveform.log(NAME, f"{frequency / 1e3:8.1f} kHz  |T| {abs(gain):9.4f}  "
                           f"phase {np.degrees(np.angle(gain)):8.2f} deg")

    # keep the smallest margin over every crossover
    found = crossings(frequencies, np.array(gains))
    for frequency, margin in found:
        waveform.log(NAME, f"|T| = 1 at {frequency / 1e3:.1f} kHz, phase margin {margin:.2f} deg")
    frequency, margin = min(found, key=lambda item: item[1])
    return {"pm_deg": margin, "fc_khz": frequency / 1e3, "drift_ma": drift_ma}


def tone_list(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise MeasureError(f"--tones is not a list of numbers: {text}") from None
    if len(values) < 2 or any(value <= 0.0 for value in values):
        raise MeasureError("--tones needs at least two positive frequencies")
    return values


def main(argv):
    parser = waveform.parser(NAME, "Loop gain and phase margin from tones injected between the output and VSENSE.")
    parser.add_argument("--file", help="wrdata file, relative to SIGNOFF_DIR (default loop.txt)")
    parser.add_argument("--start", type=float, default=0.0, help="window start in seconds")
    parser.add_argument("--period", type=float, default=500e-9, help="switching period in seconds")
    parser.add_argument("--cycles", type=int, default=100, help="window length in switching periods")
    parser.add_argument("--tones", default="20e3,60e3,100e3,180e3,260e3", help="injected frequencies in Hz")
    parser.add_argument("--cout", type=float, default=20e-6, help="output capacitor in farads, for the settling check")
    options = parser.parse_args(argv)
    frequencies = tone_list(options.tones)
    if options.period <= 0.0 or options.cycles < 1:
        raise MeasureError("--period and --cycles must be positive")

    path = waveform.data_path("loop.txt", options.file)
    waveform.log(NAME, f"reading {path}")
    columns = waveform.load(path, ["vout", "vsense"])
    waveform.print_figures(measure(columns, options.start, options.period, options.cycles, frequencies,
                                   options.cout))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(NAME, main))
