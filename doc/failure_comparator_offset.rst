Comparator offset of the short-channel load
===========================================

Design
------

The first stage of the comparator is a PMOS pair into an NMOS current-mirror
load. The load and the second-stage NMOS share the gate node of the load, so
their sizes set both the speed and the input offset.

Failure
-------

The load at W = 2 um, L = 0.5 um gave a fast comparator but a random input
offset of 14 to 17 mV (one sigma, 20 samples at tt). Moving to W = 1 um,
L = 1 um cut the offset to 6 mV at 0.7 V, but raised the load gate voltage to
about 1.35 V. At an input of 0.35 V that is above the limit for saturation of
the PMOS pair, so the mean offset there fell to -20 mV and the spread rose
to 14 mV.

Fix
---

The load is now W = 3 um, L = 0.75 um, and the second stage W = 6 um,
L = 0.75 um. The W/L of 4 keeps the load gate low enough for 0.3 V inputs.
The random offset is 7.2 mV at 0.35 V and 7.1 mV at 0.7 V, and the systematic
offset is under 1.5 mV at every corner. Note that the offset shifts the
measured delay along the ramp by about 5 ns per sigma, and the loop absorbs it
as a shift of VC.
