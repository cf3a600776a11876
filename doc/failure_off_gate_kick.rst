Off gates pulled back on at the commutation
===========================================

Failure
-------

``steady_1v8`` at tt and ff_hot counted a stagger fault in every cycle of the
window (9 of 9), and mismatch samples at tt counted 3 to 9. The high side
turns off on a slope through its 40 um soft pull-up, so segments 0 and 1 are
still on their way to VIN when segment 4 opens. The inductor current, about
320 mA, then drives LX from VIN to below ground in about 1 ns, and the
gate-drain capacitance of the 5 mm switches pulls the off gates down while the
on-chip VIN rings up to 3.84 V. In a cycle at 4.30 us at tt, segment 0 came
back from 0.24 V to about 0.50 V of drive and segment 1 from 0.44 V to 0.56 V,
above the 0.5 V on-level for 0.8 ns. The hold device M8 only engages when low
side segment 0 is commanded on, after the dead time, and the 1.8 pF from gate
to VIN divides the kick without holding the gate. The low side showed the
mirror case at its own turn-off: the rising LX lifted off gates to 0.42 V at
tt and 0.46 V at ff_hot.

Fix
---

Every segment now has a hold clamp on both gates: 300 um of PMOS from the
high-side gate to VIN and 100 um of NMOS from the low-side gate to VSS. A
clamp is armed by its turn-off command (HS_PU low, LS_PD high) together with
a skewed sense inverter that sees the gate within about one threshold of its
rail, and then holds the gate there. The command edge that starts the
predriver's non-overlap releases it before the next turn-on. The soft slope
above the threshold is unchanged. An off high-side gate now peaks at 0.08 V
of drive during the commutation, and an off low-side gate at under 0.05 V.

Runs
----

``signoff sim signoff/roundstep_buck.toml steady_1v8 --corner tt``, and the
same at ff_hot and ss_cold, gave 0 stagger faults with 85.84, 83.38 and
89.70 % efficiency (85.80, 83.33 and 89.71 % before). With ``--samples 4`` at
tt every sample gave 0 faults. ``steady_1v0`` at tt gave 0 faults, and
``deadtime`` at tt a least dead time of 3.89 ns with the bounce of each edge
within 3 mV of before. These runs used the settling search with the 0.2 ns
step. The README's table gives the figures of the CI run on this circuit.
