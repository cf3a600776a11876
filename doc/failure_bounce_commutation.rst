Bounce above 60 % of the reference: the common turn-off step
============================================================

Failure
-------

``bounce`` read 79.7 % of the single-tap reference at tt, 73.5 % at ss_cold
and 85.9 % at ff_hot against 60 % (``.ci/run`` on commit 302555b,
``signoff run signoff/roundstep_buck.toml``; the first netlist gave 70 to 77 %,
attempt 1). Finding W3 of the whole-circuit review gives the cause: the high
side's turn-off sets the ratio, and segments 0 to 3 only hand their current to
segment 4, which alone commutates the peak inductor current.

What the waveforms show
-----------------------

A new short bench, ``commutation`` (``bench/commutation.sp``), runs one
switching period of the stage and of its reference, open loop at 1.8 V and
100 mA, each on its own board, and prints the on-chip ground's peak to peak
over 40 ns from the start of each turn-off, the peak current, and the level of
the step (below). Before the step it read 285 mV for the product's high-side
turn-off against 316 mV for the reference, 90 % (``signoff sim
signoff/roundstep_buck.toml commutation --corner tt --samples 0`` on the
circuit of commit 302555b). Read at the gates, LX and the ground:

* LX holds near VIN until the current left in the switches still on falls
  below the inductor current, then slews across in about 2 ns: the node has
  about 70 pF, so a deficit of 0.1 A slews it at 1.4 V/ns.
* The ground current through the low side's body diodes starts only when LX
  lands, about 1 V below ground. Whatever current the high side no longer
  carries at that instant moves into the ground wire at once, and that step
  makes the dip of the on-chip ground.
* Without the step, segments 0 to 3 turn off while segment 4 still carries the
  whole current, so LX lands when segment 4 lets go and the full 0.3 A moves
  at once, as in the reference.

Attempt 2: the common turn-off step
-----------------------------------

One cell before tap 0 (``HS_STEP``, the delay line's input inverted in
``timing_core``), every high-side gate of the stage is lifted from 0 V to a
level at which the five switches together saturate near the peak current;
each tap then turns its own segment fully off. In ``power_segment``: a series
switch (M27) opens the strong pull-down for the step, a 1500 um diode-connected
copy of the switch (M34, behind the enable M33) lifts the gate, and a sink
(M37, 3.2 mA, biased from the beta multiplier by the new cell ``step_bias``)
holds it back until the segment's own turn-off command. The reference uses
the same segments, so it keeps the step and turns all five off at tap 0.

Tried first, and dropped (these and the sweep below ran with ngspice on a copy of the
``commutation`` deck with the step as a separate subcircuit; the copies are not committed):

* An NMOS source follower from VIN to each gate with a replica-biased gate:
  with the body effect its gate must sit near 3.6 V for a 2.1 V level, so the
  bias pinned at VIN and the level did not follow the replica (level 1.24 to
  1.68 times the peak, 77 to 87 % for the high-side edge at tt).
* The diode at 300 um with a 4 mA sink: too slow, the gates were still rising
  when the taps came (level 2.5 times the peak, 89 %).

The diode's width and the sink were then swept at tt. The product's own
high-side bounce stays between 193 and 213 mV for levels from 0.45 to 1.0 of
the peak; the reference's rises with the level, from 302 mV at 0.45 to 354 mV
at 1.0, because its five gates wait at the level and then all leave it
together. The sink was set so that the level lies within 0.8 to 1.35 of the
peak at all three corners, as the plan asks.

Figures of the chosen circuit (``signoff sim signoff/roundstep_buck.toml
commutation --corner C --samples 0``, sink of 320 um):

============  =====  ===========  =================  =====  ============
corner        level  product, mV  reference, mV      ratio  low side
============  =====  ===========  =================  =====  ============
tt            0.94   206          348                59 %   73 %
ss_cold       0.83   116          228                51 %   71 %
ff_hot        1.18   327          418                78 %   72 %
============  =====  ===========  =================  =====  ============

The level is the five switches' saturation current at segment 4's gate when
tap 2 falls, over the peak inductor current; the ``step_level`` row holds it
to 0.8 to 1.35. Against the reference without
the step (316 mV at tt) the product's 206 mV is 65 %: part of the ratio comes
from the reference's own step, which is why the product's and the reference's
millivolts are printed beside every ratio. In the converter at tt,
``steady_1v8`` gave 84.68 % efficiency (85.83 % before, so the step and the
slower turn-on pull-down cost 1.2 points) with no stagger fault
(``signoff sim signoff/roundstep_buck.toml steady_1v8 --corner tt --samples 0``,
sink of 250 um).

State
-----

Still open at ff_hot. There the delay step is shortest and the gates reach the
level about when tap 0 comes, so LX lands with less than two segments' worth
of current left in the high side. The low side's turn-off (about 72 % at every
corner) is the next edge to share in the same way; it has no step yet. The
figures of the ``bounce`` row come from the CI run that follows this change;
``signoff/pending`` carries them.
