AVIN bond wire ringing
======================

Failure
-------

With the bias block on AVIN behind its 1 nH bond wire, the dead-time bench
advanced 5 ns in 200 s of CPU. AVIN carries only a few picofarads of
controller, so the bond wire and that capacitance form a resonance in the
gigahertz range with a Q of several thousand (0.63 mOhm of wire resistance).
Every disturbance rang on and held the time step near a femtosecond. On silicon
the same loop would carry the switching noise of the shared ground into the
controller supply.

Fix
---

The top level places a second ``decap`` cell (300 pF with 2.5 ohm) from AVIN to
VSS, which damps the AVIN loop to a Q near 1 as on VIN. The dead-time bench,
which holds the bias block but not the rest of the controller, includes the
same cell. A 20 ns run then takes 5 s.
