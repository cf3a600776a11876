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
