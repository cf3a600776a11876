The drawn timing core: steps, spread, well and simulation time
==============================================================

The timing core is drawn in ``layout/timing_core.tcl`` and ``layout/delay_tap.tcl``
and judged alone by ``signoff run signoff/timing_core.toml`` (DRC in Magic and
KLayout, LVS with netgen, capacitance-only extraction, and the ``taps`` bench on
the extraction at each corner, -20 and 85 C). Five failures were met on the way;
the runs named here were made on layouts between the committed ones, except the
last.

Steps 40 to 50 % longer than the schematic's
--------------------------------------------

With the first drawing (the delay cell as on the schematic, 1.0 ns at tt) the
extracted steps were 1.26 to 2.02 ns over the corners and temperatures, against
0.86 to 1.21 ns on the schematic, so ss_cold at -20 C left the 1.4 ns bar. The
X node of each delay cell, which the starving current charges, crosses the
cell's channel twice, and its metal and the tap buffer's wiring add as much
capacitance as the timing MIM. Fix, in part: the tap cell got a short channel of its
own under the logic's tracks. A starving pair widened from 8.5 / 4.35 um to
15 / 7.6 um (L = 2 um, same bias diodes) brings the extracted step back to
about 1.0 ns at tt (see Result), but is not kept yet: the converter benches
still simulate the schematic, on which it steps 0.50 to 0.71 ns.

Unequal steps from neighbouring outputs
---------------------------------------

The ten line outputs ran to the logic on metal3 tracks side by side. Each saw
its neighbours switch one step earlier or later (11.6 fF between adjacent
high-side tracks), and the outer two had one neighbour fewer: the largest
difference between two steps of one line and edge was 0.077 to 0.13 ns over
the corners, against 0.1 ns. Fix: a VIN shield track between every two output
tracks, the whole strip long, each output track lengthened to the longest, and
a sixth, dummy tap cell at the end of each line so the fifth cell drives the
same next cell as the others.

Later cells of a line faster: the bias kicked
---------------------------------------------

With the shields the spread was 0.042 to 0.097 ns, marginal, and it had one
shape in every run: the steps fell by about 2 % a tap along each line (tt,
-20 C: 1.83, 1.80, 1.77, 1.74 ns on the high-side falling edge). The rising X
and OUT nodes of ten cells couple into the IB and NB bias tracks (about 1.9 fF
each from every riser, plus each starving device's gate-drain capacitance), and
the diodes that hold those nodes recover in tens of nanoseconds, so each cell
switches with more current than the one before. A copy of the extracted tt,
-20 C deck with ideal capacitors added before ``.ends`` showed it: 5 pF on NB
alone flattened the rising-edge groups (spread 0.097 ns, from the other edge),
5 pF on IB alone the falling-edge groups, both together gave 0.033 ns, and 1 pF
on each 0.059 ns. Fix: one 30 x 30 um MIM (about 1.9 pF) from IB to VIN and one
from NB to VSS, at the two ends of the strip, top plate on the bias.

A well without a tap
--------------------

The logic's n-well ran the whole strip long, over the lines as well, where
there is no PMOS. When the lines grew with the wider starving devices, Magic's
full DRC marked the well's end over the low-side line (nwell.4, no
metal-connected N+ tap in reach). Fix: the logic's well is drawn only where
there is logic.

Converter benches ten times slower
----------------------------------

With the extracted timing core in the converter, one period of the deadtime
deck at tt (the deck cut after its first ``tran``, run by hand on a copy of the
``signoff sim`` run folder) took 303 s of wall time and 3,401 time points,
against 23 s and 1,252 with the timing core's schematic. The extraction holds
1,062 coupling capacitors, 325 of them under 0.1 fF (down to 1e-18 F between
crossing tracks). Dropping those under 0.1 fF gave 60 s, those under 1 fF
32 s, and turning those under 1 fF into capacitors to ground 36 s; the
SPARSE solver instead of KLU took 43 s with all of them, and KLU with
``rshunt=1e12`` (1 Tohm from every node to ground) 32 s with all of them. So
KLU lost its way on nodes tied by such small capacitors, not the circuit.
Fix: ``rshunt=1e12`` in the decks that simulate the extraction; at most
3.6 pA a node, against microamperes in the smallest bias branch. It was first
set in every transient deck, where it stopped the loop benches' search, and is
now set in ``bench/taps.sp`` alone (``failure_ci_time.rst``).

Stagger faults and time with the extracted core in the converter
-----------------------------------------------------------------

With the 15 / 7.6 um cell and the converter configuration simulating the
extracted timing core, single runs at tt (``signoff sim``) gave bounce 58.7 %
(235 / 400 mV), dead time 6.0 to 7.2 ns (3.7 ns on the schematic: the
interlock's small gates now drive tracks up to 0.5 mm long), efficiency 83.8 %
and a step level of 98.7 %. A ``.ci/run`` on the sources of commit 412b051
was stopped after 80 minutes: ``steady_1v8`` at ff_hot gave 8 stagger faults in
9 cycles and ran 28 minutes, and ``steady_1v8`` at tt and its mismatch samples
were cut off by the bench's time-out after 26 minutes, with eight runs at a
time. The converter configuration therefore simulates the timing core's
schematic again, with the delay cell as on the schematic; what the extracted
core needs (a faster interlock, the stagger at ff_hot, shorter runs) is listed
in ``signoff/pending`` as ``extracted_core``.

Result
------

Kept: the delay cell as on the schematic (8.5 / 4.35 um). ``signoff run
signoff/timing_core.toml`` on the sources of the commit that adds this note:
SIGNOFF PASS (DRC, LVS, extraction, spec, the planted fault). The spread holds
(at most 0.047 ns), the steps do not (1.26 to 2.10 ns, ``drawn_delay_step`` in
``signoff/pending``):

========== ============== ============== =====================
corner     -20 C (ns)     85 C (ns)      spread (ns)
========== ============== ============== =====================
tt         1.753 to 1.951 1.383 to 1.456 0.041 / 0.028
ss_cold    1.830 to 2.095 1.510 to 1.625 0.039 / 0.032
ff_hot     1.522 to 1.858 1.256 to 1.337 0.047 / 0.029
========== ============== ============== =====================

With the 15 / 7.6 um cell (``signoff run signoff/timing_core.toml`` on the
sources of commit b9a7bce, SIGNOFF PASS):

========== ============== ============== =====================
corner     -20 C (ns)     85 C (ns)      spread (ns)
========== ============== ============== =====================
tt         1.006 to 1.087 0.842 to 0.895 0.029 / 0.022
ss_cold    1.187 to 1.290 1.088 to 1.139 0.028 / 0.027
ff_hot     0.868 to 1.008 0.738 to 0.789 0.030 / 0.020
========== ============== ============== =====================

The planted slip ``tests/faults/tap_cell_mismatch.patch`` (one tap cell from an
older copy with a 2.5 um timing MIM) gave a spread of 0.150 to 0.301 ns with the
15 / 7.6 um cell, missed at every corner and temperature; with the kept cell
the faults check of the run above caught it as well.
