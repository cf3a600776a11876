Low-side gates lifted by a hard LX edge
=======================================

Failure
-------

The final drivers turn each switch off through a weak device (W = 10 um on the
low side) to get the slow turn-off that spreads the commutation. In the
dead-time bench at 1.0 V and 0.5 A the inductor current is positive when the
high side turns on, so LX rises hard, in about 0.5 ns. Through the gate-drain
capacitance of the 2 mm low-side switches this lifted the gates of low-side
segments 1 to 4, which are held only by the weak device, to 0.74 V at 85 C for
about 0.7 ns. That is past the 0.5 V on-level, and the dead-time measurement
read a 164 ns overlap. A load step from 10 to 100 mA gives the same hard edge
for a few cycles.

Fix
---

Each segment has two hold devices: an NMOS (W = 40 um) on its low-side gate,
driven by the turn-on command of high-side segment 0 (HS_PD0), and a PMOS
(W = 60 um) on its high-side gate, driven by the turn-on command of low-side
segment 0 (LS_PU0). They engage when the opposite side starts, before any
switch of it conducts, and release when it starts to turn off, so the slow
turn-off is not changed. With them the least dead time at tt is 6.3 ns at 85 C
and 6.9 ns at -20 C (``signoff sim ... deadtime --corner tt``).

Those figures are from the timing core with two interlock cells, which has
since lost them (finding W5 in ``design_review.rst``).

High-side gates dragged by a falling LX
---------------------------------------

The dead-time bench at the rated point cuts pulses 20 to 28 ns after RST, so
the high side turns off while the inductor current is still negative and LX
sits above VIN on the body diode. The low side then turned on through an 80 um
device and pulled LX down in under 1 ns. Through the gate-drain capacitance
of the high-side switches the off gates were dragged down, and the high-side
drive reached 0.58 to 0.63 V at ff_hot and 0.51 to 0.56 V at tt, for up to
0.35 ns while the low side was on (``signoff sim signoff/roundstep_buck.toml
deadtime --corner ff_hot --at temp=-20,85``). Every tt mismatch sample showed
it too.

The low-side turn-on device is now 20 um, so LX falls more slowly. The peak
drive is 0.32 to 0.36 V at ff_hot, 0.27 to 0.31 V at tt and 0.23 V at
ss_cold, 85 C, and the least dead time is 3.15 ns at ff_hot (same runs, and
``--corner tt``, ``--corner ss_cold --at temp=85``). The high side's edges are
unchanged. The low side's turn-on from 0.5 V to 80 % of VIN of drive grows
from 1.1 to 4.1 ns at ff_hot, which adds body-diode conduction in normal cycles
(estimated, not simulated, at under 0.2 points of efficiency).

A 200 um high-side hold device gave 0.40 V but loaded the shared LS_PU0 line
so much that segment 0's low side turned on after segment 1's, a stagger
fault in every cycle, so it was not kept.
