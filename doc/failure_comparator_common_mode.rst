Comparator slow at 1.5 V common mode and 2.7 V
==============================================

Design
------

The comparator input pair is a PMOS pair (W = 20 um, L = 1 um) on a 40 uA tail,
with its well tied to the tail node to lower the threshold. A PMOS pair works
down to the 0.3 V valley of the ramp at every corner.

Failure
-------

At ss_cold (2.7 V, -20 C) with both inputs near 1.5 V, the source of the pair
sits about 1 V above the inputs and leaves the tail device in triode. The tail
current collapses, and the delay on a 1.15 mV/ns ramp grew to 46 ns against a
20 ns limit. At 1.2 V the delay is 16 ns.

What was tried
--------------

The pair and the tail were doubled in width (W = 40 um and 32 um). This cut the
delay at 1.5 V to 38 ns only, and it raised the delay at 0.35 V from 12.5 ns to
14.1 ns because of the larger gate capacitance. The change was reverted.

Status
------

The miss is left in place. At 2.7 V the ramp peaks near 0.68 V at ss_cold, so a
crossing above about 0.7 V never happens in the converter. With VC above the
ramp peak, the comparator still settles to the correct state (CMP low). If a
fast decision at 1.5 V and 2.7 V is required, you must add a complementary NMOS
pair that takes over at high common mode.
