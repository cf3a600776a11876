#!/usr/bin/env python3
# Loop gain from injected tones

import sys

import numpy as np

import waveform
from waveform import MeasureError

NAME = "loopgain"
SMALL_ANGLE = 1e-3


def tone(time, values, frequency, start, end):
    """Fourier coefficient of the piecewise-linear signal at one frequency over [start, end].

    Every linear piece is integrated in closed form about its midpoint, which stays accurate
    for the very short time steps around switching edges.
    """
    span_time, span_values = waveform.span(time, values, start, end)
    width = np.diff(span_time)
    middle = 0.5 * (span_time[1:] + span_time[:-1])
    mean = 0.5 * (span_values[1:] + span_values[:-1])
    rise = span_values[1:] - span_values[:-1]
    omega = 2.0 * np.pi * frequency
    theta = 0.5 * omega * width

    # use the series of (sin x - x cos x) / x^2 near zero to avoid cancellation
    small = theta < SMALL_ANGLE
    safe = np.where(small, 1.0, theta)
    slope_term = np.where(small, theta / 3.0 - theta ** 3 / 30.0,
                          (np.sin(safe) - safe * np.cos(safe)) / safe ** 2)
    pieces = width * np.exp(-1j * omega * middle) * (mean * np.sinc(theta / np.pi) - 0.5j * rise * slope_term)
    return complex(np.sum(pieces)) * 2.0 / (end - start)


def crossing(frequencies, gains):
    """Interpolated crossover and phase margin where |T| first falls through 1."""
    magnitude = np.log(np.abs(gains))
    phase = np.unwrap(np.angle(gains))
    position = np.log(frequencies)
    for k in range(len(frequencies) - 1):
        if magnitude[k] >= 0.0 > magnitude[k + 1]:
            fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
            frequency = np.exp(position[k] + fraction * (position[k + 1] - position[k]))
            angle = np.degrees(phase[k] + fraction * (phase[k + 1] - phase[k]))

            # wrap the margin into (-180, 180] so that a phase past -180 reads negative
            margin = 180.0 + angle
            margin = 180.0 - (180.0 - margin) % 360.0
            return frequency, margin
    raise MeasureError("no pair of adjacent tones brackets 0 dB of loop gain")


def measure(columns, start, period, cycles, frequencies):
    time = columns["time"]
    end = start + cycles * period
    waveform.check_window(time, start, end)
    frequencies = np.sort(np.asarray(frequencies, dtype=float))

    # transform both sides of the injection at every tone
    gains = []
    for frequency in frequencies:
        output = tone(time, columns["vout"], frequency, start, end)
        sense = tone(time, columns["vsense"], frequency, start, end)
        if not np.isfinite(sense) or abs(sense) == 0.0:
            raise MeasureError(f"vsense carries no tone at {frequency:g} Hz")
        gain = -output / sense
        gains.append(gain)
        waveform.log(NAME, f"{frequency / 1e3:8.1f} kHz  |T| {abs(gain):9.4f}  "
                           f"phase {np.degrees(np.angle(gain)):8.2f} deg")

    frequency, margin = crossing(frequencies, np.array(gains))
    return {"pm_deg": margin, "fc_khz": frequency / 1e3}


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
    parser.add_argument("--cycles", type=int, default=50, help="window length in switching periods")
    parser.add_argument("--tones", default="40e3,120e3,200e3,360e3,520e3", help="injected frequencies in Hz")
    options = parser.parse_args(argv)
    frequencies = tone_list(options.tones)
    if options.period <= 0.0 or options.cycles < 1:
        raise MeasureError("--period and --cycles must be positive")

    path = waveform.data_path("loop.txt", options.file)
    waveform.log(NAME, f"reading {path}")
    columns = waveform.load(path, ["vout", "vsense"])
    waveform.print_figures(measure(columns, options.start, options.period, options.cycles, frequencies))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(NAME, main))
