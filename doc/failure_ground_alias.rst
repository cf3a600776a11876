Ground port shorted to the simulator ground
===========================================

Failure
-------

Every cell first had its ground port named GND, and the benches tied that port
to the on-chip ground behind the 1 nH bond wire. ngspice treats a node called
``gnd`` as its global ground, even as a subcircuit port, so the bond wire was
shorted and the on-chip ground could not move. The first dead-time run showed
a ground bounce of exactly zero, and a wrdata vector named ``gnd`` came out as
``0``.

Fix
---

The ground port of every cell and of the top level is VSS. The benches name the
on-chip ground ``vss`` and write it as the vector ``vss``, which the measurement
scripts read.
