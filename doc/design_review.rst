Design review
=============

The plan was reviewed before design work by working concrete cases through it by
hand. The findings below were fixed in the plan, and each is now covered by a
bench or a test. A second reading of the plan raised four more cases, listed
after them. Figures quoted here name the ``signoff`` run that produced them;
the table of results in the README holds the current ones.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 3.6 V, 1.8 V and 100 mA both turn-ons are zero-voltage, so with equal
       segments and fast gates the whole inductor current commutates between
       the bond wires when the last segment opens, in the product and the
       reference alike. The bounce ratio would sit near 61 to 105 %.
     - Serious
     - Final drivers turn the switches off on a slope of about 3 ns. The decap
       has a series damping resistor (``decap``: 300 pF with 2.5 ohm).
     - ``deadtime`` prints the bounce of each edge; ``bounce`` row.
   * - R2
     - Dead time taken from the taps loses the final drivers' threshold
       asymmetry and drops below 1 ns at the fast cell and at ss, 2.7 V, 85 C.
     - Serious
     - The interlock senses the last segment's gate (HS4_GATE, LS4_GATE) and
       starts the other line two delay cells later.
     - ``dead_time`` at -20 and 85 C of every corner; ``dead_time_mismatch``.
   * - R3
     - No bench could start settled. ``uic`` alone starts every node at 0 V,
       and an operating point parks VC at a rail because the Type-3 network
       has no DC path.
     - Serious
     - Every converter bench starts from an operating point solved with the
       output capacitor, VC, the amplifier's first stage, the ramp and the
       latches held, and with the inductor current set by a board source that
       steps to zero in 10 ps. A first run of 4 us finds the state at a CLK
       edge for the corner and sample, and the measured run restarts from it.
       Each figure fails when C dVout/dt exceeds 0.5 mA over its window.
     - Every converter bench; ``measure/efficiency.py``, ``loadstep.py`` and
       ``loopgain.py`` with their tests.
   * - R4
     - Efficiency without an energy balance reads several points high on a
       drifting output.
     - Serious
     - Efficiency over whole CLK cycles, corrected for the energy stored in
       the input and output capacitors, the decap and the inductor, and
       failing on drift.
     - ``measure/efficiency.py`` and ``tests/test_efficiency.py``;
       ``efficiency`` row.
   * - R5
     - The first limits implied over 600 CPU minutes of simulation.
     - Serious
     - Short settled lead-ins, a damped package loop, Gear integration and
       only the needed vectors saved. The rate is measured on ``deadtime``
       and ``steady_1v8`` and recorded in the README.
     - CI wall time, recorded with each landing.
   * - R6
     - A ramp current taken from a resistor into a mirror moves the modulator
       gain from 2.8 to 6.8 over corners.
     - Serious
     - The ramp current is a divider voltage of AVIN forced across a resistor,
       so the amplitude is about AVIN/5, with a valley near 0.3 V.
     - ``phase_margin``, ``undershoot`` and ``settling`` rows at ss_cold and
       ff_hot.
   * - R7
     - The lowest loop tone sat at the bottom of the crossover range.
     - Moderate
     - Tones on a 40 kHz grid from 40 to 520 kHz; the figure fails when no
       pair of tones brackets 0 dB.
     - ``tests/test_loopgain.py``; ``phase_margin`` rows.
   * - R8
     - The package resonance falls on the stagger's null only with a 1.0 ns
       cell.
     - Moderate
     - The damping of R1 removes the dependence; the delay cell is held to 0.7
       to 1.4 ns.
     - ``bounce`` at ss_cold and ff_hot.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Disposition
     - Covered by
   * - 1
     - A high-side pulse shorter than the line delay is cut by the comparator
       while the low-side line is released on the last high-side gate, which
       has not turned on yet, so both sides conduct.
     - Handled in the timing core: each side's command is held in a latch
       from the moment its line starts until its last gate is sensed on, and
       the other line is released only when the command, every tap and the
       last gate of this side are off.
     - ``deadtime`` drives pulses of 0, 3 and 10 ns after the reset and
       prints the least dead time of the run.
   * - 2
     - Power-up with the output pre-charged: until the amplifier wakes, the
       reset latch keeps the low side on and discharges the output, and with
       no current limit the recovery runs at the maximum duty.
     - Still open. A power-up hold (both sides off until the bias is up and
       VC is preset, released on a CLK edge) is not built. The datasheet
       condition stands meanwhile.
     - Listed in ``signoff/pending`` as ``prebias_startup``.
   * - 3
     - The bounce and dead-time limits are set on the extracted core, while
       the benches simulate the schematic.
     - Not built yet: the drawn core and its extraction do not exist. The
       figures printed now come from the schematic and say so.
     - Listed in ``signoff/pending`` as ``extracted_core``.
   * - 4
     - A stand-in current for the bias block makes the dead time ignore the
       bias spread over corners and mismatch.
     - Fixed: ``deadtime`` runs the transistor bias block on AVIN with its
       bond wire and decoupling, which feeds the delay cells at every corner,
       temperature and mismatch sample.
     - ``dead_time`` and ``dead_time_mismatch`` rows.
