# roundstep-buck

roundstep-buck is a 2 MHz synchronous voltage-mode PWM buck converter, a hard macro in SKY130 for a wearable biosignal chip. It runs from a Li-ion cell (2.7 to 4.2 V) and delivers 1.0 V or 1.8 V, selected by the RANGE pin, at up to 100 mA. Its power stage is split into five equal high-side and low-side pairs that switch one delay-cell step (about 1 ns) apart, so that the edge currents in the shared ground are spread over several nanoseconds and the on-chip ground bounces less than with one large switch. The dead time between the two sides is built from the same delay cell and is closed at the gates of the last segments. Every device is a g5v0d10v5 MOS, every resistor a `res_high_po` and every capacitor a `cap_mim_m3_1`.

## Block diagram

```
          AVIN domain (controller)                        VIN domain (switching)
REF ───►┌───────────┐  VC  ┌────────────┐ CMP ┌──────────────────────────┐ HS_TAP[4:0] ┌───────────┐  ┌───────────────┐
VSENSE─►│ error_amp │─────►│ comparator │────►│ timing_core              │────────────►│ predriver │─►│ power_segment │──► LX
RANGE ─►│ compensat.│      └────────────┘     │ PWM latch, interlock,    │ LS_TAP[4:0] │   x10     │  │   x5          │
        └───────────┘      ┌─────┴──────┐ RST │ two five-tap delay lines │────────────►│           │─►│ final drivers │
CLK ──────────────────────►│ ramp       │────►│                          │◄────────────┴───────────┴──│ HS, LS        │
        ┌──────┐ bias      │ + one-shot │     └──────────────────────────┘  HS4_GATE, LS4_GATE sensed  └───────────────┘
        │ bias │──────────►└────────────┘        decap on VIN and on AVIN: MIM with a damping resistor
        └──────┘
```

A cycle starts on the rising edge of CLK. The ramp block turns it into a reset pulse RST of about 30 ns that discharges the ramp capacitor to its 0.3 V valley and sets the PWM latch. When RST ends, the high side turns on segment by segment; the comparator trips when the ramp crosses VC and resets the latch, and the high side turns off segment by segment. The low-side line starts only after a sensor on the last high-side gate sees that switch off, plus two delay cells, and the same holds the other way round.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 4.2 V | Power stage, drivers, timing core, decap |
| AVIN | supply | equal to VIN | Bias, error amplifier, compensator switches, ramp, comparator |
| VSS | supply | 0 V | The one ground, tied to the substrate |
| LX | output | 0 to VIN | Switching node to the 1 uH inductor |
| VSENSE | input | 1.0 or 1.8 V | Output sense, top of the on-chip divider |
| REF | input | 0.6 V | Reference, high impedance |
| CLK | input | 0 / AVIN | 2 MHz, duty 10 to 90 %, rising edge starts a cycle |
| RANGE | input | 0 / AVIN, static | Low selects 1.0 V, high selects 1.8 V |

The ground pin is called VSS in the netlists because ngspice treats a node named `gnd` as its own ground, even as a subcircuit port. CLK must run whenever VIN is present, RANGE must not change while the converter runs, and the output must be pre-charged to its target at start; there is no enable, soft start or current limit.

## Results

All figures come from the schematic (no layout is drawn yet), from the CI run `signoff run signoff/roundstep_buck.toml` of this landing (SIGNOFF OPEN). A dash means that the run gave no figure; `signoff/pending` gives the reason for every row that is not met.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| regulates_typical (`steady_1v8.vout_err_pct`) | within 3 % | +0.037 % | not run (tt only) | not run (tt only) | met |
| staggers_1v8 (`steady_1v8.stagger_faults`) | 0 cycles | 0 | – | – | open: ss_cold and ff_hot not settled |
| staggers_1v0 (`steady_1v0.stagger_faults`) | 0 cycles | – | – | – | open: not settled |
| accuracy_1v8 (`steady_1v8.vout_err_pct`) | within 3 % | +0.037 % | – | – | open: ss_cold and ff_hot not settled |
| accuracy_1v0 (`steady_1v0.vout_err_pct`) | within 3 % | – | – | – | open: not settled |
| accuracy_mismatch (10 samples, 3 sigma) | within 3 % | 2 of 10 samples settled (+0.44 %, -1.38 %) | | | open: not settled |
| bounce (`bounce.ratio_pct`) | at most 60 % | 76.8 % | 70.3 % | 75.6 % | open: missed |
| bounce_stretch | at most 50 % | 76.8 % | 70.3 % | 75.6 % | stretch, missed |
| dead_time (`deadtime.min_ns`, -20 and 85 C) | at least 1 ns | 6.66 / 6.05 ns | 8.60 / 8.41 ns | 5.25 / 4.99 ns | met |
| dead_time_mismatch (10 samples) | at least 1 ns | 6.18 to 6.87 ns | | | met |
| efficiency (`steady_1v8.eff_pct`) | at least 80 % | 84.9 % | – | – | open: ss_cold and ff_hot not settled |
| efficiency_stretch | at least 90 % | 84.9 % | not run (tt only) | not run (tt only) | stretch, missed |
| undershoot_1v8 / 1v0 (`loadstep_*.undershoot_mv`) | at most 60 mV | – | – | – | open: not settled before the step |
| settling_1v8 / 1v0 (`loadstep_*.settle_us`) | at most 40 us | – | – | – | open: not settled before the step |
| phase_margin_1v8 / 1v0 (`loop_*.pm_deg`) | at least 45 deg | – | – | – | open: not settled in the window |
| amplifier_stability (`ea_loop.pm_deg`, both ranges) | at least 45 deg | 124.7 deg | 130.1 deg | 120.7 deg | met |
| bias_startup (`startup.ibias_ua`) | at least 1 uA | 9.24 uA | 6.55 uA | 13.64 uA | met |
| controller_current (`steady_1v8.iq_ua`) | at most 600 uA | 188 uA | not run (tt only) | not run (tt only) | met |
| model_agreement (`model.eff_delta_pts`) | at most 2 pts | – | | | open: the model is not built |

The converter benches start from a VC that is right at tt and 1.8 V only. Elsewhere the output is still settling in the measured window, and the settling rule (C dVout/dt at most 0.5 mA) voids the run, so those benches print no figure yet. At tt the steady stage staggers its five segments 5.5 ns from first to last, and the least dead time is 5.0 ns at ff_hot and 85 C.

## Simulation time

In the CI run above, the whole converter simulated at about 25 CPU seconds per simulated microsecond (`steady_1v8` at tt, 13 us in 320 s, one ngspice thread each, eight runs at a time), and the switching stage alone at about 14 (`deadtime` at tt and 85 C, 4 us in 54 s). The whole CI took 36 minutes of wall time and 262 CPU minutes; the longest run was `loop_1v8` at tt, 779 s. Every converter bench runs a 4 us run that settles the loop, then its measured run from the state at a CLK edge. The steady window is 4 to 9 us, the load step comes at 3 us of a 23 us run, and the loop window is 25 us (50 periods) after 1 us.

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a run that ends with SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make            # netlist every schematic into build/xschem
    make sim        # run steady_1v8 at the typical corner and print its figures

Test the measurement code with

    python3 -m pytest -q tests

and run everything that CI runs with `make check` (or `.ci/run`).

## Files

| Folder | Content |
|---|---|
| `xschem/` | one schematic and symbol for each leaf cell, with sizing reasons beside the devices |
| `netlist/` | the hand-written top level `roundstep_buck.spice` |
| `bench/` | ngspice decks, one for each bench, and the shared board and start-up files |
| `measure/` | Python measurements run after the decks (dead time, stagger, bounce, efficiency, load step, loop gain) |
| `tests/` | pytest tests of the measurements |
| `signoff/` | the sign-off configuration, the copy of the specification's limits and `pending` |
| `doc/` | the design review table and the design failure notes |
