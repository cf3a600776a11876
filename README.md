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

The predrivers and the timing core are drawn, and each is judged alone by its own configuration (Layout below). The converter benches simulate every block from its schematic, with estimated wire loads on the long nets between blocks; the converter on the drawn core's extraction is still open (`signoff/pending`, `extracted_core`). The Netlist column says which figures come from the schematic. The table is written by `doc/results.py` from `build/signoff/roundstep_buck/spec/values.csv` of the run it names.

<!-- results table: written by doc/results.py, do not edit by hand -->

Figures from `.ci/run on commit ee1a67a, clean clone (signoff run signoff/roundstep_buck.toml)`; a dash means that the run gave no figure there, and `signoff/pending` gives the reason for every row that is not met.

| Row | Limit | tt | ss_cold | ff_hot | Netlist |
|---|---|---|---|---|---|
| regulates_typical | at least -3 %, at most 3 % | 0.02921 % | – | – | schematic |
| staggers_1v8 | at most 0 cycles | 0 cycles | 0 cycles | 0 cycles | schematic |
| staggers_1v0 | at most 0 cycles | 0 cycles | 0 cycles | 0 cycles | schematic |
| accuracy_1v8 | at least -3 %, at most 3 % | 0.02921 % | 0.01247 % | 0.04535 % | schematic |
| accuracy_1v0 | at least -3 %, at most 3 % | 0.06252 % | 0.06048 % | 0.08633 % | schematic |
| accuracy_mismatch | at least -3 %, at most 3 % | -2.598 to 2.196 % (2 runs) | – | – | schematic |
| bounce | at most 60 % | 50.9 % | 48.85 % | 70.04 % | schematic |
| bounce_stretch | at most 50 % (stretch) | 50.9 % | 48.85 % | 70.04 % | schematic |
| dead_time | at least 1.0 ns | 3.661 to 4.011 ns (4 runs) | 5.851 to 6.522 ns (4 runs) | 2.971 to 3.338 ns (4 runs) | schematic |
| dead_time_mismatch | at least 1.0 ns | 3.759 to 3.979 ns (20 runs) | – | – | schematic |
| efficiency | at least 80 % | 84.28 % | 88.58 % | 82.1 % | schematic |
| efficiency_stretch | at least 90 % (stretch) | 84.28 % | – | – | schematic |
| undershoot_1v8 | at most 60 mV | 9.85 mV | 8.666 mV | 11.65 mV | schematic |
| undershoot_1v0 | at most 60 mV | 9.727 mV | 8.428 mV | 11.48 mV | schematic |
| settling_1v8 | at most 40 us | 0 us | 0 us | 0 us | schematic |
| settling_1v0 | at most 40 us | 0 us | 0 us | 9.535 us | schematic |
| phase_margin_1v8 | at least 45 deg | 85.56 deg | 90.67 deg | 70.25 deg | schematic |
| phase_margin_1v0 | at least 45 deg | 97.74 deg | 87.01 deg | 90.41 deg | schematic |
| amplifier_stability | at least 45 deg | 124.7 to 132.5 deg (2 runs) | 130.1 to 137.1 deg (2 runs) | 120.7 to 127.9 deg (2 runs) | schematic |
| bias_startup | at least 1 uA | 9.236 uA | 6.549 uA | 13.64 uA | schematic |
| controller_current | at most 600 uA | 187.8 uA | – | – | schematic |
| model_agreement | at most 2 pts | – | – | – | – |
| step_level | at least 80 %, at most 135 % | 92.67 % | 81.8 % | 114.1 % | schematic |
| delay_step_min | at least 0.7 ns | 0.9241 to 1.242 ns (2 runs) | 0.9534 to 1.204 ns (2 runs) | 0.8543 to 1.093 ns (2 runs) | schematic |
| delay_step_max | at most 1.4 ns | 0.9587 to 1.308 ns (2 runs) | 1.024 to 1.36 ns (2 runs) | 0.8851 to 1.262 ns (2 runs) | schematic |

<!-- end of results table -->

That run ended SIGNOFF OPEN for the converter, with `bounce` at ff_hot and `model_agreement` the only rows that fail and `interlock_sense_swap` the only fault not caught, all three listed in `signoff/pending`, and SIGNOFF PASS for the timing core and the predriver. Efficiency also fails 80 % at ss with VIN at 4.2 V, a case that the three corners do not reach (`signoff/pending`, `efficiency_vin_high`). The accuracy_mismatch cell is the mean minus and plus three sigma over 10 samples.

## Bench start and simulation time

Every converter bench finds its own steady state before its window, with `bench/settle.spice`. Each trial starts from an operating point solved at a CLK edge, with the output capacitor, VC, the amplifier's first stage, the ramp, the latches and the inductor's valley current held, and runs six cycles, of which the last two are read. Held trials make the output capacitor 1 F, move VC until the inductor current settles on the load, and set the output from the amplifier's settled FB; they end once VC and the output move by under 1 mV. Trials with the real capacitor then move VC by a secant on the inductor's mean current, and the first whose mean over its last two cycles meets the load within 0.4 mA, and whose window then drifts by under 0.45 mA where its measurement reads the drift, is kept. The window opens from that trial unchanged: the steady, load-step and bounce decks pause every real trial after six cycles and run a kept one on into the window, and the loop decks rerun it with their tones on. A search fails its run after eight held and six real trials, besides at most three real trials from a stored start (below). Each run prints `settle_trials`, `settle_vc_mv` and `settle_gap_ma`, and its measurement prints the drift through the output capacitor over the window, which must stay within 0.5 mA. `bounce` simulates the product and then the reference as two circuits, each with its own search (`bench/bounce.sh`), and holds each stage to the drift rule and the two to the same mean inductor current within 5 mA (`doc/failure_settling_search.rst`, `doc/failure_bounce_time.rst`).

Each converter deck also includes a table of stored starts (`bench/starts/`, one file a deck and stage), written by `bench/starts.py` from the logs of a run (`make starts` after `signoff run`). A row gives, for one run's supply, temperature, mismatch switch and seed, the start of the trial that its search kept: VC, the inductor's valley, the amplifier's first stage, the output capacitor at the edge and the held output. A run that finds its row begins with a real-capacitor trial from there, under the same 0.4 mA gap and window drift rules, so with an unchanged circuit it keeps its first trial and gives the figures of the run that wrote the row. A stored start that misses the load by 5 mA or more, or three real trials from it that are not kept, send the search back to held trials as for a run with no row, so a stale table costs trials, never a figure; after a change to a circuit, `make starts` on the next whole run brings the time back. Each run prints `settle_stored` (1 where the kept trial came from its stored start).

Windows open 2 us after the restart. The steady window runs from 2 to 7 us and the bounce window from 2 to 5 us, the load step comes at 4 us of a 16 us run, and the loop window is the 50 us (100 periods) from 2 us, with tones at 20, 60, 100, 180 and 260 kHz (`doc/failure_loop_tones.rst`).

Every deck uses ngspice's KLU solver, gear integration and one thread (`bench/solver.spice`). The converter decks limit the time step to 0.5 ns (with 1 ns the mean of LX moved by up to 9 mV from one cycle to the next), and they and `deadtime` set the charge tolerance chgtol to 1e-13 C against ngspice's 1e-14 (`bench/solver_power.spice`). The held trials run at 1e-12 and the loop benches' measured run at 1e-12 with a 1 ns step, because their readings need less: with 1e-12 everywhere, `steady_1v8` at tt read 84.36 % against 84.29 %, but the real trials' current scattered by up to 0.7 mA. `taps` and `commutation`, which judge tap steps to hundredths of a nanosecond, keep ngspice's tolerance, and `bench/taps.sp` in `signoff/timing_core.toml` also sets `rshunt=1e12` for the extraction's tiny couplings (`doc/failure_timing_core_extraction.rst`). The levers and the figures before and after each are in `doc/failure_ci_time.rst`.

The `.ci/run` above took 83 min 0 s of wall time on eight cores and 593 CPU minutes (35,588 s of user time), against the 45 minutes and about 240 CPU minutes that CI is aimed at. Every converter run kept the first trial of its stored start (`settle_trials = 1`), and every figure of the results table but one equals that of the `.ci/run` on commit 6ca3ed6, which searched from the estimates: accuracy_1v8 at ff_hot reads 0.04535 % against 0.04496 %, because there the trial that the search kept first failed the drift rule and the stored start is the trial kept after it on another path (`doc/failure_ci_time.rst`). The machine's rate moves a great deal between runs: `deadtime`, which has no search and did not change, took 8.8 to 11.4 minutes a run here against 6.4 to 8.3 in the `.ci/run` on commit c27fd0d, whose runs are those of commit 6ca3ed6 (951 CPU minutes and 2 h 18 min on this machine; its CI ran past its 2 hours), and 2.4 to 3.4 on commit 6ca3ed6. Against the run on commit c27fd0d the spec check took 4,727 s instead of 7,966 s and the whole run 38 % less CPU time, while `deadtime` ran about 1.35 times slower. The longest run was `loop_1v8` at tt, 30.3 minutes; the loop runs, which start late in the order of the rows, set the end of the check, and `deadtime` now takes the largest share. The table below gives the runs of that spec check; the faults check reran `taps` twelve times (181 s) after it, and the two drawn cells' configurations ran beside it (946 s and 893 s of spec and faults checks for the timing core).

<!-- bench time table: written by doc/bench_time.py, do not edit by hand -->

Runs of the spec check of `.ci/run on commit ee1a67a, clean clone (signoff run signoff/roundstep_buck.toml)`, eight at a time on eight cores. A run's time is from its start to its last written file; each run is one ngspice thread, so it is about its CPU time.

| Bench | Runs | Minutes a run | Share of the whole |
|---|---|---|---|
| deadtime | 16 | 8.8 to 11.4 | 27 % |
| steady_1v8 | 13 | 6.9 to 7.6 | 16 % |
| loop_1v8 | 3 | 27.8 to 30.3 | 15 % |
| loop_1v0 | 3 | 26.1 to 29.0 | 14 % |
| loadstep_1v0 | 3 | 14.6 to 16.2 | 8 % |
| loadstep_1v8 | 3 | 14.8 to 15.3 | 8 % |
| bounce | 3 | 8.4 to 8.7 | 4 % |
| steady_1v0 | 3 | 7.1 to 7.3 | 4 % |
| taps | 6 | 1.5 to 2.3 | 2 % |
| commutation | 3 | 3.3 to 3.3 | 2 % |
| ea_loop | 3 | 0.0 to 0.0 | 0 % |
| startup | 3 | 0.0 to 0.0 | 0 % |
| all | 62 | 584 in all | 100 % |

<!-- end of bench time table -->

The bounce ratio of that run, with each stage's on-chip ground peak to peak, its mean inductor current and its drift through the output capacitor. Both stages keep the common turn-off step, which also raises the reference's own bounce (review finding X2, not yet mended); the last column gives the figures of the `.ci/run` on commit 302555b, before the step (`doc/failure_bounce_commutation.rst`):

| Corner | Product | Reference | Ratio | Inductor, product / reference | Drift, product / reference | Before the step: product, reference, ratio |
|---|---|---|---|---|---|---|
| tt | 199 mV | 390 mV | 50.9 % | 100.1 / 100.2 mA | 0.06 / 0.16 mA | 291 mV, 366 mV, 79.4 % |
| ss_cold | 128 mV | 263 mV | 48.8 % | 99.9 / 99.8 mA | -0.07 / -0.15 mA | 182 mV, 248 mV, 73.5 % |
| ff_hot | 314 mV | 448 mV | 70.0 % | 99.6 / 100.1 mA | -0.44 / 0.12 mA | 358 mV, 417 mV, 85.9 % |

## Layout

`timing_core` and `predriver` are drawn with short Magic Tcl scripts under `layout/`: the kit's own device cells from Magic's generators, placed and wired by coordinates, with no router. `make layout` writes `build/layout/*.gds` and prints Magic's DRC count; `make layout-plots` draws the pictures in `doc/plots/`. Each drawn cell has its own configuration of kind `analog`, which runs DRC in Magic and KLayout, LVS with netgen and the extraction, and one row on that cell alone: `signoff/predriver.toml` the predriver's delay into one segment's final drivers, `signoff/timing_core.toml` the step of every tap of both delay lines and the largest difference between two steps of one line and edge (`bench/taps.sp`, at -20 and 85 C at each corner). The converter configuration simulates both cells from their schematics (`signoff/pending`, `extracted_core`).

The timing core is one strip, 494 x 59 um: NMOS on the VSS rail at the bottom, PMOS on the VIN rail at the top, and a channel between them in which each logic net has a metal3 track of its own. Each delay line is one tap cell (delay cell and tap buffer, `layout/delay_tap.tcl`) placed six times in the same orientation, abutted, the sixth a dummy that loads the fifth as the next cell loads the others. The ten line outputs run on tracks of equal length, each between two VIN shield tracks, and a MIM of about 1.9 pF at each end of the strip holds each of the two delay bias nets. With the delay cell as on the schematic (starving pair 8.5 / 4.35 um), `signoff run signoff/timing_core.toml` in the `.ci/run` on commit 6ca3ed6 passed (SIGNOFF PASS, planted tap-cell fault caught): at most 0.047 ns between two steps of one line and edge, but extracted steps of 1.38 to 1.95 ns at tt, 1.51 to 2.10 ns at ss_cold and 1.26 to 1.86 ns at ff_hot over -20 and 85 C, against 0.7 to 1.4 ns, because the X node's wiring adds about as much as the timing MIM. A starving pair of 15 / 7.6 um gives 0.74 to 1.29 ns extracted (run on the sources of commit b9a7bce), but then the schematic that the converter benches simulate steps 0.50 to 0.71 ns; it waits until the converter benches simulate the extracted core (`signoff/pending`, `drawn_delay_step`). The way there is in `doc/failure_timing_core_extraction.rst`.

![timing core layout](doc/plots/layout_timing_core.png)

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, xschem, ngspice, Python 3 with NumPy, pytest and Matplotlib, and `signoff`, the project's sign-off tool. Only a run that ends with SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

    make            # netlist every schematic into build/xschem and draw the layouts into build/layout
    make sim        # run steady_1v8 at the typical corner and print its figures

Test the measurement code with

    python3 -m pytest -q tests

and run everything that CI runs with `make check` (or `.ci/run`). After a run, `make results` writes the results table from its figures, `make bench-time` the bench time table from its run folders, `make starts` the converter benches' stored starts (`bench/starts/`) from its logs, and `make datasheet` writes the tables and plots of `doc/datasheet.md`. `make crossings` runs each block's shortest bench at the crossing corners outside CI, about 76 minutes on two threads, and writes `doc/crossings.md`.

## Files

| Folder | Content |
|---|---|
| `xschem/` | one schematic and symbol for each leaf cell, with sizing reasons beside the devices |
| `netlist/` | the hand-written top level `roundstep_buck.spice` |
| `layout/` | the Magic Tcl scripts that draw the timing core, its tap cell and the predriver |
| `bench/` | ngspice decks, one for each bench (`bounce` is a command that runs its two stages as two decks), the shared board, start-up and search files, and the stored starts of the search with `starts.py`, which writes them |
| `measure/` | Python measurements run after the decks (dead time, stagger, bounce, efficiency, load step, loop gain) |
| `tests/` | pytest tests of the measurements, their inputs in `tests/cases/`, and in `tests/faults/` the planted faults that `signoff run` applies to a copy |
| `signoff/` | the sign-off configurations (the converter, and each drawn cell alone), the copy of the specification's limits and `pending` |
| `doc/` | the datasheet, the design review table, the design failure notes, the crossing corners' results and the scripts that write their tables |
| `crossings/` | the configuration of the crossing corners and `report.py`, which writes `doc/crossings.md` |
