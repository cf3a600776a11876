#!/usr/bin/env python3
# Output error, efficiency and controller current

import sys

import numpy as np

import waveform
from waveform import MeasureError

NAME = "efficiency"
VECTORS = ["clk", "vout", "iload", "vcin", "ibat", "vdecap", "il", "iavin"]
BALANCE_LIMIT_MA = 1.0
MIN_RIPPLE_SHARE = 0.5


def cycle_edges(columns, start):
    """CLK rising edges at or after start, at least two."""
    time = columns["time"]
    waveform.check_window(time, start)
    edges = waveform.clock_edges(time, columns["clk"])
    edges = edges[edges >= start]
    if edges.size < 2:
        raise MeasureError(f"no whole CLK cycle after {start:g} s")
    return edges


def check_inductor(columns, edges, inductance, drift_ma):
    """Require the inductor to ripple in every cycle and to carry the load current."""
    time = columns["time"]
    first, last = edges[0], edges[-1]
    length = last - first

    # compare every cycle's ripple with the lossless one
    period = float(np.median(np.diff(edges)))
    vout = waveform.integral(time, columns["vout"], first, last) / length
    vin = waveform.integral(time, columns["vcin"], first, last) / length
    ideal = vout * (1.0 - vout / vin) * period / inductance if vin > 0.0 else 0.0
    swings = [waveform.peak_to_peak(time, columns["il"], begin, end)
              for begin, end in zip(edges[:-1], edges[1:])]
    smallest = int(np.argmin(swings))
    waveform.log(NAME, f"inductor ripple {min(swings) * 1e3:.1f} to {max(swings) * 1e3:.1f} mA "
                       f"peak to peak, {ideal * 1e3:.1f} mA without losses")
    if not ideal > 0.0 or swings[smallest] < MIN_RIPPLE_SHARE * ideal:
        raise MeasureError(f"the inductor current swings by {swings[smallest] * 1e3:.1f} mA in the cycle "
                           f"at {edges[smallest]:g} s, less than {MIN_RIPPLE_SHARE:.0%} of the "
                           f"{ideal * 1e3:.1f} mA of {vin:.3f} V to {vout:.3f} V, so the stage does not switch")

    # balance the charge on the output
    # Whatever the inductor brings and the load does not take charges the output capacitor,
    # so the difference must equal the drift. Only the sense divider's microamperes remain.
    inductor_ma = waveform.integral(time, columns["il"], first, last) / length * 1e3
    load_ma = waveform.integral(time, columns["iload"], first, last) / length * 1e3
    balance_ma = inductor_ma - load_ma - drift_ma
    waveform.log(NAME, f"inductor {inductor_ma:.3f} mA, load {load_ma:.3f} mA, "
                       f"unaccounted {balance_ma:.4f} mA")
    if abs(balance_ma) > BALANCE_LIMIT_MA:
        raise MeasureError(f"the inductor does not carry the load: {inductor_ma:.3f} mA against "
                           f"{load_ma:.3f} mA and {drift_ma:.3f} mA of drift, {balance_ma:.3f} mA apart, "
                           f"more than {BALANCE_LIMIT_MA} mA")


def stored_energy(columns, capacitance, inductance, instant):
    time = columns["time"]
    total = 0.5 * inductance * waveform.value_at(time, columns["il"], instant) ** 2
    for name, value in capacitance.items():
        total += 0.5 * value * waveform.value_at(time, columns[name], instant) ** 2
    return total


def measure(columns, start, target, capacitance, inductance):
    time = columns["time"]
    edges = cycle_edges(columns, start)
    first, last = float(edges[0]), float(edges[-1])
    length = last - first
    waveform.log(NAME, f"{edges.size - 1} cycles from {first:g} s to {last:g} s")

    # check settling and read the controller current
    iq_ua = waveform.integral(time, columns["iavin"], first, last) / length * 1e6
    drift_ma = waveform.output_drift(time, columns["vout"], capacitance["vout"], first, last)
    waveform.log(NAME, f"output drift {drift_ma:.4f} mA through the output capacitor, AVIN {iq_ua:.2f} uA")
    waveform.check_drift(drift_ma)
    check_inductor(columns, edges, inductance, drift_ma)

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
    if energy_out > delivered:
        raise MeasureError(f"the load takes {energy_out * 1e9:.3f} nJ but the battery delivers only "
                           f"{delivered * 1e9:.3f} nJ, so the output is held by something else")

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
    if options.inductance <= 0.0:
        raise MeasureError("--inductance must be positive")

    path = waveform.data_path("steady.txt", options.file)
    waveform.log(NAME, f"reading {path}")
    columns = waveform.load(path, VECTORS)
    capacitance = {"vcin": options.cin, "vdecap": options.cdecap, "vout": options.cout}
    waveform.print_figures(measure(columns, options.start, options.target, capacitance, options.inductance))
    return 0


if __name__ == "__main__":
    sys.exit(waveform.run(NAME, main))
