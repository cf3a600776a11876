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

The predrivers and the timing core are drawn, and each is judged alone by its own configuration (Layout below). The converter benches simulate every block from its schematic, with estimated wire loads on the long nets between blocks: with the predriver's extraction the two-stage commutation bench took 38 Newton iterations a time point and did not finish, and with the timing core's extraction the stagger failed at ff_hot (`doc/failure_ci_time.rst`, `doc/failure_timing_core_extraction.rst`, pending as `extracted_core`). The Netlist column says which figures come from the schematic. The table is written by `doc/results.py` from `build/signoff/roundstep_buck/spec/values.csv` of the run it names.

<!-- results table: written by doc/results.py, do not edit by hand -->

Figures from `.ci/run on the sources of commit f11a6aa, clean clone (signoff run signoff/roundstep_buck.toml)`; a dash means that the run gave no figure there, and `signoff/pending` gives the reason for every row that is not met.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| regulates_typical | at least -3 %, at most 3 % | 0.02523 % | – | – | schematic |
| staggers_1v8 | at most 0 cycles | 0 cycles | 0 cycles | 0 cycles | schematic |
| staggers_1v0 | at most 0 cycles | 0 cycles | 0 cycles | 0 cycles | schematic |
| accuracy_1v8 | at least -3 %, at most 3 % | 0.02523 % | 0.01127 % | 0.03841 % | schematic |
| accuracy_1v0 | at least -3 %, at most 3 % | 0.06339 % | 0.0499 % | 0.06504 % | schematic |
| accuracy_mismatch | at least -3 %, at most 3 % | -2.6 to 2.194 % (2 runs) | – | – | schematic |
| bounce | at most 60 % | 55.22 % | 50.57 % | 75.68 % | schematic |
| bounce_stretch | at most 50 % (stretch) | 55.22 % | 50.57 % | 75.68 % | schematic |
| dead_time | at least 1.0 ns | 3.723 to 4.085 ns (4 runs) | 5.923 to 6.597 ns (4 runs) | 3.05 to 3.351 ns (4 runs) | schematic |
| dead_time_mismatch | at least 1.0 ns | 3.786 to 3.98 ns (20 runs) | – | – | schematic |
| efficiency | at least 80 % | 84.57 % | 88.73 % | 82.36 % | schematic |
| efficiency_stretch | at least 90 % (stretch) | 84.57 % | – | – | schematic |
| undershoot_1v8 | at most 60 mV | 10.92 mV | 8.636 mV | 11.66 mV | schematic |
| undershoot_1v0 | at most 60 mV | 9.618 mV | 8.636 mV | 11.34 mV | schematic |
| settling_1v8 | at most 40 us | 0 us | 0 us | 0 us | schematic |
| settling_1v0 | at most 40 us | 0 us | 0 us | 9.035 us | schematic |
| phase_margin_1v8 | at least 45 deg | 87.27 deg | 91.92 deg | 84.76 deg | schematic |
| phase_margin_1v0 | at least 45 deg | 88.04 deg | 88.12 deg | 87.68 deg | schematic |
| amplifier_stability | at least 45 deg | 124.7 to 132.5 deg (2 runs) | 130.1 to 137.1 deg (2 runs) | 120.7 to 127.9 deg (2 runs) | schematic |
| bias_startup | at least 1 uA | 9.236 uA | 6.549 uA | 13.64 uA | schematic |
| controller_current | at most 600 uA | 187.3 uA | – | – | schematic |
| model_agreement | at most 2 pts | – | – | – | – |
| step_level | at least 80 %, at most 135 % | 93.55 % | 83.49 % | 118.3 % | schematic |
| delay_step_min | at least 0.7 ns | 0.8336 to 1.132 ns (2 runs) | 0.8804 to 1.113 ns (2 runs) | 0.7715 to 0.9973 ns (2 runs) | schematic |
| delay_step_max | at most 1.4 ns | 0.9037 to 1.201 ns (2 runs) | 0.9684 to 1.276 ns (2 runs) | 0.8279 to 1.169 ns (2 runs) | schematic |

<!-- end of results table -->

That run ended SIGNOFF OPEN: the only rows that fail are `bounce` at ff_hot and `model_agreement`, both listed in `signoff/pending`. Its figures agree with the single `signoff sim` runs made before it with the 0.5 mV secant stop (for example `loadstep_1v8` at ss_cold 8.64 mV here against 8.84 mV, and `step_level` 93.55 / 83.49 / 118.3 % as in the `commutation` runs). The accuracy_mismatch cell is the mean minus and plus three sigma over 10 samples.

## Bench start and simulation time

Every converter bench finds its own steady state before its window, with `bench/settle.spice`. Each trial starts from an operating point solved at a CLK edge with the output capacitor, VC, the amplifier's first stage, the ramp, the latches and the inductor's valley current held, and runs six cycles. Held trials make the output capacitor 1 F and move VC until the inductor current settles on the load, and set the output from the amplifier's settled FB. They stop once a step is under 1 mV. Trials with the real capacitor then correct VC by the output's charging current, and stop when a step is under 0.2 mV (a stop on a secant step under 0.5 mV, kept before, left 0.645 mA of drift in `loadstep_1v8` at tt, and 0.585 mA at ss_cold with the first real step at half the held slope, both with chgtol at 1e-13). A search fails its run after six held and four real trials. `bounce` searches its two converters with held trials alone, because they cost about five times one converter (`doc/failure_bounce_time.rst`). Each run prints `settle_trials`, `settle_vc_mv` and `settle_vout_mv`, and its post script prints the drift through the output capacitor over the window, which must stay within 0.5 mA. Windows open 2 us after the restart: the steady window runs from 2 to 7 us and the bounce window from 2 to 5 us, the load step comes at 4 us of a 16 us run, and the loop window is the 25 us (50 periods) from 2 us, with tones on a 40 kHz grid from 40 to 520 kHz as the plan has them. The time step is limited to 0.5 ns; with 1 ns the mean of LX moved by up to 9 mV from one cycle to the next (`doc/failure_settling_search.rst`). Every deck asks ngspice for its KLU solver (`.options klu`); ngspice 45 here uses SPARSE 1.3 unless told, and on one period of the deadtime deck at tt KLU took 8.3 s of CPU against 13.2 s, with 1,601 against 1,607 time points. The deck that simulates the timing core's extraction, `bench/taps.sp` in `signoff/timing_core.toml`, also sets `rshunt=1e12`: the extraction joins nodes by couplings down to 1e-18 F, and KLU alone took 3,401 time points and 303 s of wall time on one period of the deadtime deck at tt, against 1,432 and 32 s with the 1 Tohm shunts and 23 s with the timing core's schematic (`doc/failure_timing_core_extraction.rst`). The converter decks do not set them: there they stopped the loop benches' search at its second trial (`doc/failure_ci_time.rst`). Every deck runs one ngspice thread (`bench/solver.spice`). The decks that run the power stage for microseconds (the converter decks and `deadtime`) also set the charge tolerance chgtol to 1e-13 C against ngspice's 1e-14 (`bench/solver_power.spice`): on the first microsecond of `steady_1v8` at tt that took 10,532 Newton iterations against 14,739, and `signoff sim` at tt gave `steady_1v8` 84.281 % and 0.0271 % (84.28 % and 0.026 % with 1e-14 in the `.ci/run` on commit ddb6339) and `bounce` 200.8 / 393.8 mV (201.1 / 393.8 mV). It reads dead times about 0.1 ns short: `deadtime` at tt, 85 C gave 4.006 ns against 4.114 ns with 1e-14 and 4.121 ns with 1e-15 (`doc/failure_ci_time.rst`). `taps` and `commutation`, which judge tap steps to hundredths of a nanosecond, keep ngspice's tolerance. Runs with KLU at one corner each (`signoff sim signoff/roundstep_buck.toml BENCH --corner C --samples 0`) gave the figures of the runs before it within a few tenths of a per cent: `steady_1v8` at tt 84.568 % (84.557 % in the `.ci/run` on commit 2fd1843), `steady_1v0` at ff_hot 77.420 % (77.42 %), `bounce` at tt 55.22 % (55.26 %), `deadtime` at tt 3.7227 ns (3.7239 ns), `commutation` at tt 93.55 % (93.6 %) and `loop_1v8` at ss_cold 91.92 degrees (92.1 degrees). `loadstep_1v8` at tt read 10.92 mV against 10.27 mV: its undershoot moves by that much with where the search stops (9.85 mV in the run on commit 2fd1843).

In that run of `.ci/run` (`signoff run signoff/roundstep_buck.toml` inside it, eight runs at a time, one ngspice thread each, with nothing else on the machine) the spec check took 4,904 s and the whole CI 1 h 23 min of wall time and 35,000 CPU seconds, within the 90 minutes allowed; before KLU, in the `.ci/run` on commit 2fd1843, it took 6,896 s and 48,400 CPU seconds. signoff starts the runs in the order of the rows, so the six loop runs, the longest, start last: `loop_1v8` at ss_cold ran 1,638 s on its core, the bounce runs 990 to 1,350 s, the load steps and the steady runs 460 to 990 s. The search simulates about 17 us before every window.

The bounce ratio of that run, with each stage's on-chip ground peak to peak. Both stages keep the common turn-off step, which also raises the reference's own bounce; the last columns give the same figures from `.ci/run` on commit 302555b, before the step (`doc/failure_bounce_commutation.rst`):

| Corner | Product | Reference | Ratio | Mean inductor current, product / reference | Before the step: product, reference, ratio |
|---|---|---|---|---|---|
| tt | 218 mV | 394 mV | 55.2 % | 104.0 / 104.1 mA | 291 mV, 366 mV, 79.4 % |
| ss_cold | 134 mV | 265 mV | 50.6 % | 102.3 / 102.3 mA | 182 mV, 248 mV, 73.5 % |
| ff_hot | 345 mV | 456 mV | 75.7 % | 104.7 / 105.0 mA | 358 mV, 417 mV, 85.9 % |

## Layout

`timing_core` and `predriver` are drawn with short Magic Tcl scripts under `layout/`: the kit's own device cells from Magic's generators, placed and wired by coordinates, with no router. `make layout` writes `build/layout/*.gds` and prints Magic's DRC count; `make layout-plots` draws the pictures in `doc/plots/`. Each drawn cell has its own configuration of kind `analog`, which runs DRC in Magic and KLayout, LVS with netgen and the extraction, and one row on that cell alone: `signoff/predriver.toml` the predriver's delay into one segment's final drivers, `signoff/timing_core.toml` the step of every tap of both delay lines and the largest difference between two steps of one line and edge (`bench/taps.sp`, at -20 and 85 C at each corner). The converter configuration simulates the predriver's extraction in every bench, and the timing core's schematic (`signoff/pending`, `extracted_core`).

The timing core is one strip, 494 x 59 um: NMOS on the VSS rail at the bottom, PMOS on the VIN rail at the top, and a channel between them in which each logic net has a metal3 track of its own. Each delay line is one tap cell (delay cell and tap buffer, `layout/delay_tap.tcl`) placed six times in the same orientation, abutted, the sixth a dummy that loads the fifth as the next cell loads the others. The ten line outputs run on tracks of equal length, each between two VIN shield tracks, and a MIM of about 1.9 pF at each end of the strip holds each of the two delay bias nets. With the delay cell as on the schematic (starving pair 8.5 / 4.35 um), `signoff run signoff/timing_core.toml` on the sources of this README's commit passed (SIGNOFF PASS, planted tap-cell fault caught): at most 0.047 ns between two steps of one line and edge, but extracted steps of 1.38 to 1.95 ns at tt, 1.51 to 2.10 ns at ss_cold and 1.26 to 1.86 ns at ff_hot over -20 and 85 C, against 0.7 to 1.4 ns, because the X node's wiring adds about as much as the timing MIM. A starving pair of 15 / 7.6 um gives 0.74 to 1.29 ns extracted (run on the sources of commit b9a7bce), but then the schematic that the converter benches simulate steps 0.50 to 0.71 ns; it waits until the converter benches simulate the extracted core (`signoff/pending`, `drawn_delay_step`). The way there is in `doc/failure_timing_core_extraction.rst`.

![timing core layout](doc/plots/layout_timing_core.png)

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
| `layout/` | the Magic Tcl scripts that draw the timing core, its tap cell and the predriver |
| `bench/` | ngspice decks, one for each bench, and the shared board and start-up files |
| `measure/` | Python measurements run after the decks (dead time, stagger, bounce, efficiency, load step, loop gain) |
| `tests/` | pytest tests of the measurements, their inputs in `tests/cases/`, and in `tests/faults/` the planted faults that `signoff run` applies to a copy |
| `signoff/` | the sign-off configurations (the converter, and each drawn cell alone), the copy of the specification's limits and `pending` |
| `doc/` | the datasheet, the design review table, the design failure notes, the crossing corners' results and the scripts that write their tables |
| `crossings/` | the configuration of the crossing corners and `report.py`, which writes `doc/crossings.md` |
