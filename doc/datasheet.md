# roundstep-buck datasheet

roundstep-buck is a 2 MHz synchronous voltage-mode PWM buck converter, delivered as a hard macro in SKY130. It runs from one Li-ion cell (2.7 to 4.2 V) and delivers 1.0 V or 1.8 V at up to 100 mA to the analog front end and logic of a wearable biosignal chip. The power stage is split into five equal high-side and low-side pairs that switch one delay step (about 1 ns) apart, so that the on-chip ground bounces less than with one large switch.

Every figure in this datasheet comes from simulation of the schematic with estimated wire loads. No layout has been extracted yet, so the figures are pre-layout. The kit's device models have no minority-carrier injection from the body diodes, so the simulated ground bounce is a lower bound.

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
<!-- end of characteristics -->

## Ground bounce

The ground bounce is the peak-to-peak swing of the on-chip VSS over the window, at 1.8 V and 100 mA. The reference is the same converter with all five predrivers of each side fed from the first tap, so that the five segments switch together, with the same decap. Both run on their own board at the same settled inductor current.

<!-- bounce: written by doc/datasheet.py, do not edit by hand -->
<!-- end of bounce -->

![On-chip ground of the product and the single-tap reference at tt](plots/bounce_tt.png)

## Load step

![Output after a 10 to 100 mA load step at tt](plots/loadstep_tt.png)

## Loop gain

The loop gain is measured by five tones injected between the output and VSENSE in the running converter. Each point is one tone.

![Loop gain of the 1.8 V range](plots/loop_1v8.png)

## Application notes

- Place the input capacitor next to the VIN and VSS pins. The on-chip decap damps the package loop of the bond wires, and a longer board loop raises the bounce.
- Tie VSENSE to the output capacitor and keep REF quiet. REF is a high-impedance input and sets the output by the on-chip divider (3 for 1.8 V, 5/3 for 1.0 V).
- Pre-charge the output before the first CLK edge. With a discharged output the low side starts before the loop has settled.
