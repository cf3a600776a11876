Bounce bench past its time limit
================================

Failure
-------

With the settling search, ``bounce`` searches the product and the reference
in the same trials, each converter on its own board in one circuit. The two
stages switch at slightly different instants, so the time step is cut at the
edges of both, and each step solves twice the matrix. A trial of six cycles
took about 5.5 minutes against about 1.1 for one converter. After five trials
the run passed signoff's 30-minute limit and gave no figure
(``signoff sim signoff/roundstep_buck.toml bounce --corner tt``).

Fix
---

``bounce`` stops its search once a held trial moves VC and the output of both
stages by under 1 mV, which places their mean inductor currents within a few
mA of the load, and its window is six cycles from 2 us. The bench may take 90 minutes. ``bounce.py`` still
fails when the two stages' mean inductor currents differ by more than 5 mA.
Trials with the real capacitor, and a bench that runs the two stages as two
circuits one after the other, are left for a later change, because they need
the time that a command bench with two decks would give.
