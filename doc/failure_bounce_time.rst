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

Two circuits
------------

``bounce`` is now the command bench ``bench/bounce.sh``. It writes one deck
for each stage around the corner's models and the cells, searches and
simulates the product and then the reference, each with held trials and
trials with the real capacitor, and runs ``measure/bounce.py`` on both. Each
stage costs what one converter costs, so the two cost about what the held
search of both in one circuit did: 654 s at tt with both in one circuit and
held trials alone, 566 s of CPU at ff_hot for the two stages one after the
other, each searched to the end (``signoff sim signoff/roundstep_buck.toml
bounce``, eight or nine runs at a time). Each stage now meets the 0.5 mA drift
rule of every other window, and the two stages still must agree on the mean
inductor current within 5 mA. At ff_hot the product read 313.9 mV and the
reference 448.1 mV (70.0 %), with -0.44 and +0.12 mA of drift and 99.6 and
100.1 mA in the inductor; at tt with both in one circuit, 51.0 %.
