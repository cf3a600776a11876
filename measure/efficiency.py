#!/usr/bin/env python3
# Output error, efficiency and controller current

import sys

import waveform
from waveform import MeasureError

NAME = "efficiency"
VECTORS = ["clk", "vout", "iload", "vcin", "ibat", "vdecap", "il", "iavin"]
DRIFT_LIMIT_MA = 0.5


def cycle_window(columns, start):
    """First CLK rising edge at or after start to the last rising edge."""
    time = columns["time"]
    waveform.check_window(time, start)
    edges = waveform.clock_edges(time, columns["clk"])
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"no whole CLK cycle after {start:g} s")
    return float(edges[0]), float(edges[-1]), edges.size - 1


def stored_energy(columns, capacitance, inductance, instant):
    time = columns["time"]
    total = 0.5 * inductance * waveform.value_at(time, columns["il"], instant) ** 2
    for name, value in capacitance.items():
        total += 0.5 * value * waveform.value_at(time, columns[name], instant) ** 2
    return total


def measure(columns, start, target, capacitance, inductance):
    time = columns["time"]
    first, last, cycles = cycle_window(columns, start)
    length = last - first
    waveform.log(NAME, f"{cycles} cycles from {first:g} s to {last:g} s")

    # check settling and read the controller current
    vout_first = waveform.value_at(time, columns["vout"], first)
    vout_last = waveform.value_at(time, columns["vout"], last)
    drift_ma = capacitance["vout"] * (vout_last - vout_first) / length * 1e3
    iq_ua = waveform.integral(time, columns["iavin"], first, last) / length * 1e6
    waveform.log(NAME, f"output drift {drift_ma:.4f} mA through the output capacitor, AVIN {iq_ua:.2f} uA")
    if abs(drift_ma) > DRIFT_LIMIT_MA:
        raise MeasureError(f"the output has not settled: it moves by {drift_ma:.3f} mA through the "
                           f"output capacitor, more than {DRIFT_LIMIT_MA} mA")

    # balance the energy
    energy_out = waveform.integral(time, columns["vout"] * columns["iload"], first, last)
    energy_in = waveform.integral(time, columns["vcin"] * columns["ibat"], first, last)
    stored = (stored_energy(columns, capacitance, inductance, last)
              - stored_energy(columns, capacitance, inductance, first))
    delivered = energy_in - stored
    waveform.log(NAME, f"input {energy_in * 1e9:.3f} nJ, stored {stored * 1e9:.3f} nJ, "
                       f"output {energy_out * 1e9:.3f} nJ")
    if delivered <= 0.0:
        raise MeasureError("the battery delivers no energy over the window")
    if energy_out <= 0.0:
        raise MeasureError("the load draws no energy over the window")

    mean_vout = waveform.integral(time, columns["vout"], first, last) / length
    return {
        "vout_err_pct": 100.0 * (mean_vout - target) / target,
        "eff_pct": 100.0 * energy_out / delivered,
        "iq_ua": iq_ua,
        "drift_ma": drift_ma,
    }


def main(argv):
    parser = waveform.parser(NAME, "Output error, efficiency with the stored-energy correction, and AVIN current.")
    parser.add_argument("--file", help="wrdata file, relative to SIGNOFF_DIR (default steady.txt)")
    parser.add_argument("--start", type=float, default=0.0, help="window start in seconds")
    parser.add_argument("--target", type=float, required=True, help="output target in volts")
    parser.add_argument("--cin", type=float, required=True, help="input capacitor in farads")
    parser.add_argument("--cout", type=float, required=True, help="output capacitor in farads")
    parser.add_argument("--cdecap", type=float, required=True, help="decap MIM capacitance in farads")
    parser.add_argument("--inductance", type=float, required=True, help="inductor in henries")
    options = parser.parse_args(argv)
    if options.target <= 0.0:
        raise MeasureError("--target must be positive")

    path = waveform.data_path("steady.txt", options.file)
    waveform.log(NAME, f"reading {path}")
    columns = waveform.load(path, VECTORS)
    capacitance = {"vcin": options.cin, "vdecap": options.cdecap, "vout": options.cout}
    waveform.print_figures(measure(columns, options.start, options.target, capacitance, options.inductance))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(NAME, main))
