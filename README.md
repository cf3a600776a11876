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
        │ bias │──────────►└────────────┘        step_bias (level of the common turn-off step) on VIN;
        └──────┘                                         decap on VIN and on AVIN: MIM with a damping resistor
```

A cycle starts on the rising edge of CLK. The ramp block turns it into a reset pulse RST of about 30 ns that discharges the ramp capacitor to its 0.3 V valley and sets the PWM latch. When RST ends, the high side turns on segment by segment; the comparator trips when the ramp crosses VC and resets the latch, and the high side turns off: first every high-side gate steps to a level at which the five switches together carry about the peak inductor current (the common turn-off step, biased by `step_bias`), then one delay cell later the taps turn the segments fully off one by one, so that each tap hands about a fifth of the current to the low side. The low-side line starts only after a sensor on the last high-side gate sees that switch off; tap 0's own delay cell is the built-in dead time, and the same holds the other way round.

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

Every figure below comes from the schematic, with estimated wire loads; no layout is drawn yet. The table is written by `doc/results.py` from `build/signoff/roundstep_buck/spec/values.csv` of the run it names.

<!-- results table: written by doc/results.py, do not edit by hand -->

Figures from `.ci/run on commit 2fd1843, clean clone (signoff run signoff/roundstep_buck.toml)`; a dash means that the run gave no figure there, and `signoff/pending` gives the reason for every row that is not met.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| regulates_typical | at least -3 %, at most 3 % | 0.02461 % | – | – | schematic |
| staggers_1v8 | at most 0 cycles | 0 cycles | 0 cycles | 0 cycles | schematic |
| staggers_1v0 | at most 0 cycles | 0 cycles | 0 cycles | 0 cycles | schematic |
| accuracy_1v8 | at least -3 %, at most 3 % | 0.02461 % | 0.005805 % | 0.03853 % | schematic |
| accuracy_1v0 | at least -3 %, at most 3 % | 0.06283 % | 0.04962 % | 0.06557 % | schematic |
| accuracy_mismatch | at least -3 %, at most 3 % | -2.603 to 2.193 % (2 runs) | – | – | schematic |
| bounce | at most 60 % | 55.26 % | 50.56 % | 75.71 % | schematic |
| bounce_stretch | at most 50 % (stretch) | 55.26 % | 50.56 % | 75.71 % | schematic |
| dead_time | at least 1.0 ns | 3.724 to 4.085 ns (4 runs) | 5.924 to 6.591 ns (4 runs) | 3.049 to 3.346 ns (4 runs) | schematic |
| dead_time_mismatch | at least 1.0 ns | 3.787 to 3.978 ns (20 runs) | – | – | schematic |
| efficiency | at least 80 % | 84.56 % | 88.75 % | 82.35 % | schematic |
| efficiency_stretch | at least 90 % (stretch) | 84.56 % | – | – | schematic |
| undershoot_1v8 | at most 60 mV | – | – | – | – |
| undershoot_1v0 | at most 60 mV | 9.614 mV | 8.547 mV | 11.34 mV | schematic |
| settling_1v8 | at most 40 us | – | – | – | – |
| settling_1v0 | at most 40 us | 0 us | 0 us | 9.035 us | schematic |
| phase_margin_1v8 | at least 45 deg | 86.72 deg | 91.86 deg | 85.66 deg | schematic |
| phase_margin_1v0 | at least 45 deg | 87.99 deg | 88.35 deg | 87.26 deg | schematic |
| amplifier_stability | at least 45 deg | 124.7 to 132.5 deg (2 runs) | 130.1 to 137.1 deg (2 runs) | 120.7 to 127.9 deg (2 runs) | schematic |
| bias_startup | at least 1 uA | 9.236 uA | 6.549 uA | 13.64 uA | schematic |
| controller_current | at most 600 uA | 187.3 uA | – | – | schematic |
| model_agreement | at most 2 pts | – | – | – | – |
| step_level | at least 80 %, at most 135 % | – | – | – | – |
| delay_step_min | at least 0.7 ns | 0.8336 to 1.132 ns (2 runs) | 0.8804 to 1.113 ns (2 runs) | 0.7715 to 0.9973 ns (2 runs) | schematic |
| delay_step_max | at most 1.4 ns | 0.9037 to 1.201 ns (2 runs) | 0.9684 to 1.276 ns (2 runs) | 0.8279 to 1.169 ns (2 runs) | schematic |

<!-- end of results table -->

In that run `loadstep_1v8` at ss_cold gave no figure, so the whole `undershoot_1v8` and `settling_1v8` rows read as dashes: its settling search stopped on a 0.52 mV secant step and left 0.57 mA of drift against the 0.5 mA rule, and the run ended SIGNOFF FAIL on that void alone. The secant stop is now 0.5 mV (`bench/settle.spice`); with it `signoff sim signoff/roundstep_buck.toml loadstep_1v8 --corner ss_cold --samples 0` settled in seven trials and read 8.84 mV of undershoot and 0 us of settling. The `step_level` row was added after that run, because signoff runs no bench that no row uses and `commutation` had none; `signoff sim signoff/roundstep_buck.toml commutation --samples 0` read 93.6 % at tt, 83.5 % at ss_cold and 118.3 % at ff_hot. Neither change has been through a whole `.ci/run` yet; with the tighter stop, single `signoff sim` runs also gave `loadstep_1v8` 10.27 mV at tt and 11.66 mV at ff_hot, `loadstep_1v0` 8.55 mV at ss_cold, `steady_1v8` at ss_cold 88.73 % and `steady_1v0` at ff_hot 77.42 %, each settled in five to seven trials. The accuracy_mismatch cell is the mean minus and plus three sigma over 10 samples.

## Bench start and simulation time

Every converter bench finds its own steady state before its window, with `bench/settle.spice`. Each trial starts from an operating point solved at a CLK edge with the output capacitor, VC, the amplifier's first stage, the ramp, the latches and the inductor's valley current held, and runs six cycles. Held trials make the output capacitor 1 F and move VC until the inductor current settles on the load, and set the output from the amplifier's settled FB. They stop once a step is under 1 mV. Trials with the real capacitor then correct VC by the output's charging current, and stop when a step is under 0.2 mV or a secant step is under 0.5 mV. A search fails its run after six held and four real trials. `bounce` searches its two converters with held trials alone, because they cost about five times one converter (`doc/failure_bounce_time.rst`). Each run prints `settle_trials`, `settle_vc_mv` and `settle_vout_mv`, and its post script prints the drift through the output capacitor over the window, which must stay within 0.5 mA. Windows open 2 us after the restart: the steady window runs from 2 to 7 us and the bounce window from 2 to 5 us, the load step comes at 4 us of a 24 us run, and the loop window is the 50 us (100 periods) from 2 us. The time step is limited to 0.5 ns; with 1 ns the mean of LX moved by up to 9 mV from one cycle to the next (`doc/failure_settling_search.rst`).

In that run of `.ci/run` (`signoff run signoff/roundstep_buck.toml` inside it, eight runs at a time, one ngspice thread each) the spec check took 6,896 s and the whole CI 1 h 55 min of wall time (its last 25 minutes shared the free cores with four single-bench runs), over both the 90 minutes allowed and the 30 minutes aimed at. The longest runs were the six loop runs (50 us windows after the search), the three bounce runs (two converters in one circuit) and the six load steps; the search simulates about 21 us before every window.

The bounce ratio of that run, with each stage's on-chip ground peak to peak. Both stages keep the common turn-off step, which also raises the reference's own bounce; the last columns give the same figures from `.ci/run` on commit 302555b, before the step (`doc/failure_bounce_commutation.rst`):

| Corner | Product | Reference | Ratio | Mean inductor current, product / reference | Before the step: product, reference, ratio |
|---|---|---|---|---|---|
| tt | 218 mV | 394 mV | 55.3 % | 103.9 / 104.0 mA | 291 mV, 366 mV, 79.4 % |
| ss_cold | 134 mV | 265 mV | 50.6 % | 102.1 / 102.2 mA | 182 mV, 248 mV, 73.5 % |
| ff_hot | 345 mV | 456 mV | 75.7 % | 104.6 / 104.9 mA | 358 mV, 417 mV, 85.9 % |

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, Python 3 with NumPy, pytest and Matplotlib, and `signoff`, the project's sign-off tool. Only a run that ends with SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make            # netlist every schematic into build/xschem
    make sim        # run steady_1v8 at the typical corner and print its figures

Test the measurement code with

    python3 -m pytest -q tests

and run everything that CI runs with `make check` (or `.ci/run`). After a run, `make results` writes the table above from its figures and `make datasheet` writes the tables and plots of `doc/datasheet.md`. `make crossings` runs each block's shortest bench at the crossing corners outside CI, about 76 minutes on two threads, and writes `doc/crossings.md`.

## Files

| Folder | Content |
|---|---|
| `xschem/` | one schematic and symbol for each leaf cell, with sizing reasons beside the devices |
| `netlist/` | the hand-written top level `roundstep_buck.spice` |
| `bench/` | ngspice decks, one for each bench, and the shared board and start-up files |
| `measure/` | Python measurements run after the decks (dead time, stagger, bounce, efficiency, load step, loop gain) |
| `tests/` | pytest tests of the measurements |
| `signoff/` | the sign-off configuration, the copy of the specification's limits and `pending` |
| `doc/` | the datasheet, the design review table, the design failure notes, the crossing corners' results and the scripts that write their tables |
| `crossings/` | the configuration of the crossing corners and `report.py`, which writes `doc/crossings.md` |
