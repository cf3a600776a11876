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

Attempt 3: more lead, a lower level, a slower line
--------------------------------------------------

Three changes were tried at ff_hot, each on a copy of the project with
``signoff sim signoff/roundstep_buck.toml commutation --corner C --samples 0``
(the copies are not committed). The figure is the high-side edge's ratio of
the product to the reference; the circuit as committed reads 59.3 % at tt
(206 / 348 mV, level 93.6 %), 50.9 % at ss_cold and 78.2 % at ff_hot.

* A lead cell: one more delay cell between HS_ON and tap 0, so that the step
  leads tap 0 by two cells. ff_hot 74.8 % (310 / 415 mV, level 104.6 %), tt
  53.4 % (185 / 347 mV, level 85.1 %), ss_cold 45.5 % (100 / 220 mV), but the
  level at ss_cold fell to 67.7 %, under the 80 % of ``step_level``.
* A weaker sink (M37 at 240 and 180 um instead of 320 um): ff_hot level
  104.8 and 93.3 %, ratio 74.0 and 71.4 % (303 / 409 and 286 / 400 mV); at tt
  the level fell to 83.0 and 74.0 %.
* A slower delay line: the delay cells' starving devices at 0.77 of their
  width (M1 6.5 um, M4 3.35 um). The ``taps`` bench then read steps of 1.05 to
  1.10 ns at ff_hot and 85 C, where the committed line gives 0.77 to 0.83 ns,
  and the ratio fell to 58.3 % at ff_hot (241 / 413 mV) and 46.4 % at tt
  (160 / 345 mV). At -20 C the same line gave 1.32 to 1.69 ns, over the
  1.4 ns of ``delay_step_max`` at every corner, so it was not kept either.

What the waveforms show at ff_hot (with the lead cell): the gates leave 0 V
1.2 ns after HS_ON falls (the step's six inverters and the enable) and sit at
a source-gate voltage of 1.37 V from 3.2 ns, where the five switches carry
about 0.36 A against the 0.34 A peak. LX starts down only when tap 0 turns
segment 0 off, lands 1.9 ns later with segments 2 to 4 still at the level
(about 0.22 A), and the on-chip ground dips to -226 mV while those three turn
off within the next 1.5 ns; the reference dips to -311 mV. The ground then
rings with a half period of about 3 ns (dip at 6.4 ns, peak at 9.4 ns after
HS_ON), about 170 MHz.

Cause, as far as these runs show: the step of the line, not the level. A
staircase of five equal current steps spaced by a step t passes
abs(sin(5 pi f t) / (5 sin(pi f t))) of a single step's excitation at a
resonance f: at 170 MHz that is 0.44 at 0.77 ns, 0.18 at 1.0 ns and 0.12 at
1.05 ns. The line's step falls by 22 to 29 % from -20 C to 85 C at every
corner (``taps`` in the ``.ci/run`` on commit 2fd1843: 1.00 to 1.28 ns at
-20 C, 0.77 to 0.97 ns at 85 C), because the beta multiplier's current that
starves the cells rises with temperature; the corners themselves move it by
only 10 to 15 %. ff_hot runs at 85 C, so its bounce sees the shortest step.

Next: a delay-line bias whose step stays near 1.0 to 1.1 ns from -20 C to
85 C, checked on ``taps`` at the six corner and temperature points, then on
``commutation`` and ``bounce``. W4 (the step must track VIN over R for the
crossings) asks for a new bias of the line as well, so both are one change.
One such bias was tried on ``taps`` alone (a copy, not committed): the
line's current taken from VIN through 600 um of high-R poly into the NB
diode, and copied into a PMOS diode for PB. The step then rose by up to 8 %
from -20 C to 85 C instead of falling, but the offset of the diode made it
follow VIN: with the resistor not yet scaled the steps were 2.32 to 2.58 ns
at tt, 2.78 to 3.52 ns at ss_cold (2.7 V) and 1.99 to 2.25 ns at ff_hot, both
temperatures each. The largest step over the least at ff_hot and 85 C, 3.52
over 2.10 ns, is 1.68, more than the 1.4 that a line held between 1.0 and
1.4 ns allows, so no resistor puts ff_hot near 1.0 ns while ss_cold stays
under 1.4 ns. A current set as C VIN f from a MIM switched by CLK would make
the step a ratio of capacitors over the clock period, free of VIN, R and
temperature; that is the change to build next.
The ``bounce`` row stays pending with its best figure, 75.7 % at ff_hot.
