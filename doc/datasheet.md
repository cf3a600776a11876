# roundstep-buck datasheet

roundstep-buck is a 2 MHz synchronous voltage-mode PWM buck converter, delivered as a hard macro in SKY130. It runs from one Li-ion cell (2.7 to 4.2 V) and delivers 1.0 V or 1.8 V at up to 100 mA to the analog front end and logic of a wearable biosignal chip. The power stage is split into five equal high-side and low-side pairs that switch one delay step (about 1 ns) apart, so that the on-chip ground bounces less than with one large switch.

The predrivers and the timing core are drawn, but every figure in this datasheet comes from simulation of the blocks' schematics with estimated wire loads, so the figures are pre-layout; with the drawn core, efficiency at VIN 4.2 V falls below 80 % at tt and ss (`signoff/pending`, `extracted_core`). The timing core is drawn, but its extracted delay steps are 1.26 to 2.10 ns against 0.86 to 1.26 ns on the schematic at ff_hot (README, Layout). The kit's device models have no minority-carrier injection from the body diodes, so the simulated ground bounce is a lower bound.

## Features

- 2.7 to 4.2 V input, 1.0 V or 1.8 V output selected by a static pin, 0 to 100 mA
- 2 MHz fixed frequency from an external clock, voltage mode with a Type-3 network for each range
- Five staggered switch pairs with a gate-sensed interlock between the two sides
- Controller current about 0.2 mA at 3.6 V
- Only thick-oxide (g5v0d10v5) devices, `res_high_po` resistors and MIM capacitors

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 2.7 to 4.2 V | Power stage, drivers, timing core, decap |
| AVIN | supply | equal to VIN | Bias, error amplifier, compensator switches, ramp, comparator |
| VSS | supply | 0 V | The one ground, tied to the substrate |
| LX | output | 0 to VIN | Switching node to the inductor |
| VSENSE | input | 1.0 or 1.8 V | Output sense, top of the on-chip divider |
| REF | input | 0.6 V | Reference, high impedance |
| CLK | input | 0 / AVIN | 2 MHz, duty 10 to 90 %, rising edge starts a cycle |
| RANGE | input | 0 / AVIN, static | Low selects 1.0 V, high selects 1.8 V |

## Operating conditions

| Parameter | Value |
|---|---|
| Input voltage | 2.7 to 4.2 V |
| Junction temperature | -20 to 85 C |
| Load current | 0 to 100 mA |
| Inductor | 1 uH, about 0.42 ohm DCR |
| Output capacitor | 20 uF, 5 mOhm ESR |
| Input capacitor | 10 uF at the pins |
| Package | 1 nH bond wire on each of VIN, AVIN and VSS |

You must run CLK whenever VIN is present and keep RANGE static while the converter runs. The converter has no enable, soft start or current limit, and the output must be pre-charged to its target before the first cycle.

## Electrical characteristics

The corners are tt (3.6 V, 27 C), ss_cold (ss devices, 2.7 V, -20 C, resistors and capacitors high) and ff_hot (ff devices, 4.2 V, 85 C, resistors and capacitors low). Rows with a mismatch statistic are taken over 10 samples at tt. A row is met when every corner holds its limit.

<!-- characteristics: written by doc/datasheet.py, do not edit by hand -->

Figures from `.ci/run on commit 6ca3ed6, clean clone (signoff run signoff/roundstep_buck.toml)`.

| Parameter | Row | tt | ss_cold | ff_hot | Limit | Met |
|---|---|---|---|---|---|---|
| Output error at 1.8 V, 100 mA, typical alone | regulates_typical | 0.02921 % | – | – | at least -3 %, at most 3 % | yes |
| Cycles without five in-order segment edges, 1.8 V range | staggers_1v8 | 0 cycles | 0 cycles | 0 cycles | at most 0 cycles | yes |
| Cycles without five in-order segment edges, 1.0 V range | staggers_1v0 | 0 cycles | 0 cycles | 0 cycles | at most 0 cycles | yes |
| Output error at 1.8 V, 100 mA | accuracy_1v8 | 0.02921 % | 0.01247 % | 0.04496 % | at least -3 %, at most 3 % | yes |
| Output error at 1.0 V, 100 mA | accuracy_1v0 | 0.06252 % | 0.06048 % | 0.08633 % | at least -3 %, at most 3 % | yes |
| Output error at 1.8 V, 100 mA, mean and 3 sigma over mismatch | accuracy_mismatch | -2.598 to 2.196 % (2 runs) | – | – | at least -3 %, at most 3 % | yes |
| Ground bounce against the single-tap reference, 1.8 V, 100 mA | bounce | 50.9 % | 48.85 % | 70.04 % | at most 60 % | no |
| Ground bounce against the single-tap reference, stretch | bounce_stretch | 50.9 % | 48.85 % | 70.04 % | at most 50 % (stretch) | no |
| Last segment off to first opposite segment on | dead_time | 3.661 to 4.011 ns (4 runs) | 5.851 to 6.522 ns (4 runs) | 2.971 to 3.338 ns (4 runs) | at least 1.0 ns | yes |
| Dead time over mismatch, every sample | dead_time_mismatch | 3.759 to 3.979 ns (20 runs) | – | – | at least 1.0 ns | yes |
| Efficiency at 1.8 V, 100 mA | efficiency | 84.28 % | 88.58 % | 82.1 % | at least 80 % | yes |
| Efficiency at 1.8 V, 100 mA, typical, stretch | efficiency_stretch | 84.28 % | – | – | at least 90 % (stretch) | no |
| Undershoot for a 10 to 100 mA step, 1.8 V range | undershoot_1v8 | 9.85 mV | 8.666 mV | 11.65 mV | at most 60 mV | yes |
| Undershoot for a 10 to 100 mA step, 1.0 V range | undershoot_1v0 | 9.727 mV | 8.428 mV | 11.48 mV | at most 60 mV | yes |
| Back within 1 % after the load step, 1.8 V range | settling_1v8 | 0 us | 0 us | 0 us | at most 40 us | yes |
| Back within 1 % after the load step, 1.0 V range | settling_1v0 | 0 us | 0 us | 9.535 us | at most 40 us | yes |
| Converter loop phase margin, 1.8 V range | phase_margin_1v8 | 85.56 deg | 90.67 deg | 70.25 deg | at least 45 deg | yes |
| Converter loop phase margin, 1.0 V range | phase_margin_1v0 | 97.74 deg | 87.01 deg | 90.41 deg | at least 45 deg | yes |
| Error amplifier phase margin in its Type-3 network, both ranges | amplifier_stability | 124.7 to 132.5 deg (2 runs) | 130.1 to 137.1 deg (2 runs) | 120.7 to 127.9 deg (2 runs) | at least 45 deg | yes |
| Bias core current after VIN ramps up from zero | bias_startup | 9.236 uA | 6.549 uA | 13.64 uA | at least 1 uA | yes |
| Bias, amplifier, ramp and comparator current from AVIN at 3.6 V | controller_current | 187.8 uA | – | – | at most 600 uA | yes |
| Efficiency of the model against the transistors, 1.8 V, 100 mA | model_agreement | – | – | – | at most 2 pts | not measured |
| Common turn-off step: switch capability at the level over the peak inductor current, 1.8 V, 100 mA | step_level | 92.67 % | 81.8 % | 114.1 % | at least 80 %, at most 135 % | yes |
| Least tap step of both delay lines, both edges | delay_step_min | 0.9241 to 1.242 ns (2 runs) | 0.9534 to 1.204 ns (2 runs) | 0.8543 to 1.093 ns (2 runs) | at least 0.7 ns | yes |
| Largest tap step of both delay lines, both edges | delay_step_max | 0.9587 to 1.308 ns (2 runs) | 1.024 to 1.36 ns (2 runs) | 0.8851 to 1.262 ns (2 runs) | at most 1.4 ns | yes |

<!-- end of characteristics -->

In that run every row has its figure at each corner where it is judged (a dash marks a corner where the specification does not judge the row, or model_agreement, which has no model yet). The binding rows not met are bounce at ff_hot, model_agreement and, at a point that the three corners do not reach, efficiency at ss with VIN at 4.2 V; `signoff/pending` gives their reasons (the last under `efficiency_vin_high`); the stretch rows bounce_stretch and efficiency_stretch are missed as well.

## Ground bounce

The ground bounce is the peak-to-peak swing of the on-chip VSS over the window, at 1.8 V and 100 mA. The reference is the same converter with all five predrivers of each side fed from the first tap, so that the five segments switch together, with the same decap. Each is simulated as its own circuit on its own board, searched to its own steady state, and the two must agree on the mean inductor current within 5 mA. Both keep the common turn-off step, which lifts every high-side gate to a level near the peak current one delay step before the first tap; the reference then turns all five off together. The step also raises the reference's own bounce (348 mV at tt in the open-loop `commutation` bench, against 316 mV without the step), so the tables give the product's millivolts beside every ratio (`doc/failure_bounce_commutation.rst`).

<!-- bounce: written by doc/datasheet.py, do not edit by hand -->

Figures from `.ci/run on commit 6ca3ed6, clean clone (signoff run signoff/roundstep_buck.toml)`.

| Corner | Product | Reference | Ratio |
|---|---|---|---|
| tt | 199 mV | 390 mV | 50.9 % |
| ss_cold | 128 mV | 263 mV | 48.8 % |
| ff_hot | 314 mV | 448 mV | 70.0 % |

<!-- end of bounce -->

![On-chip ground of the product and the single-tap reference at tt](plots/bounce_tt.png)

The plots are written by `doc/datasheet.py` (`make datasheet`) from the same run.

## Load step

![Output after a 10 to 100 mA load step at tt](plots/loadstep_tt.png)

## Loop gain

The loop gain is measured by five tones injected between the output and VSENSE in the running converter. Each point is one tone.

![Loop gain of the 1.8 V range](plots/loop_1v8.png)

## Application notes

- Place the input capacitor next to the VIN and VSS pins. The on-chip decap damps the package loop of the bond wires, and a longer board loop raises the bounce.
- Tie VSENSE to the output capacitor and keep REF quiet. REF is a high-impedance input and sets the output by the on-chip divider (3 for 1.8 V, 5/3 for 1.0 V).
- Pre-charge the output before the first CLK edge. With a discharged output the low side starts before the loop has settled.
