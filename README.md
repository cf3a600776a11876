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

RESULTS_TABLE

## Simulation time

The whole converter simulates at about 26 CPU seconds per simulated microsecond (`steady_1v8` at tt, 11 us in 288 s, one ngspice thread), and the switching stage alone at about 22 (`deadtime` at tt, 4 us in about 87 s). Every converter bench runs a 1.5 us run that reads the ramp, a 4 us run that settles the loop, and then its measured run from the state at a CLK edge. The steady window is 4 to 9 us, the load step comes at 3 us of a 23 us run, and the loop window is 25 us (50 periods) after 1 us.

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
