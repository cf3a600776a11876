Comparator slow at 1.5 V common mode and 2.7 V
==============================================

Design
------

The comparator input pair is a PMOS pair on a 40 uA tail, with its well tied
to the tail node to lower the threshold. A PMOS pair works down to the 0.3 V
valley of the ramp at every corner. The second stage is an NMOS common-source
stage with a 40 uA PMOS load, followed by three inverters.

Failure
-------

The first cut used L = 1 um for the pair (W = 20 um), the NMOS load and the
second stage. At ss_cold (2.7 V, -20 C) with both inputs near 1.5 V, the source
of the pair sat about 1 V above the inputs and left the tail device in
triode. The delay on a 1.15 mV/ns ramp was 46 ns against a 20 ns limit, and it
was 12 to 16 ns between 0.35 and 1.2 V. Doubling the width of the pair and the
tail only reached 38 ns.

Fix
---

The pair now uses L = 0.5 um (W = 20 um), which lowers its threshold, and the
load and second stage use L = 0.75 um, which cuts the gate capacitance at the
first-stage output. The delays from the crossing to CMP at half swing, with the
10 uA stand-in, are:

========  =======  =======  =======  =======
Corner    0.35 V   0.7 V    1.2 V    1.5 V
========  =======  =======  =======  =======
tt        5.6 ns   6.1 ns   6.4 ns   6.6 ns
ss_cold   6.7 ns   7.2 ns   8.2 ns   14.8 ns
ff_hot    4.9 ns   5.4 ns   5.7 ns   5.9 ns
========  =======  =======  =======  =======

With the bias block the slowest case is 15.1 ns at 1.5 V and ss_cold.
