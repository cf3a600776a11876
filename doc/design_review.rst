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
       starts the other line, whose tap 0 follows one delay cell later. The
       first netlist had two more cells there (see W5).
     - ``dead_time`` at -20 and 85 C of every corner; ``dead_time_mismatch``.
   * - R3
     - No bench could start settled. ``uic`` alone starts every node at 0 V,
       and an operating point parks VC at a rail because the Type-3 network
       has no DC path.
     - Serious
     - Every converter bench starts from an operating point solved with the
       output capacitor, VC, the amplifier's first stage, the ramp and the
       latches held, and with the inductor current set by a board source that
       steps to zero in 10 ps. A bounded search finds the state for the
       corner and sample (see W1), and the measured run starts from it.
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
     - ``deadtime`` drives pulses cut 10 ns after the reset (before the
       first high-side tap) and 20 to 28 ns after it, and prints the least
       dead time of the run.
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
     - In part: ``timing_core`` and ``predriver`` are drawn (``layout/``) and
       judged alone, but the converter benches simulate their schematics.
       With the timing core's extraction, ``steady_1v8`` at ff_hot gave 8
       stagger faults in 9 cycles and the runs took about twice as long; with
       the predriver's extraction the two-stage commutation bench took 38
       Newton iterations a time point and did not finish
       (``failure_timing_core_extraction.rst``, ``failure_ci_time.rst``).
     - ``signoff/timing_core.toml`` and ``signoff/predriver.toml`` (DRC, LVS,
       extraction and the cell's own row); listed in ``signoff/pending`` as
       ``extracted_core`` and ``drawn_delay_step``.
   * - 4
     - A stand-in current for the bias block makes the dead time ignore the
       bias spread over corners and mismatch.
     - Fixed: ``deadtime`` runs the transistor bias block on AVIN with its
       bond wire and decoupling, which feeds the delay cells at every corner,
       temperature and mismatch sample.
     - ``dead_time`` and ``dead_time_mismatch`` rows.

Findings of the whole-circuit review
------------------------------------

The first transistor netlist was read with waveforms of ``bounce`` and
``steady_1v8`` at tt and ff_hot. Its findings, and the four that a reading of
the revised plan added (V1 to V4), stand below with their state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - W1
     - Converter benches gave no figure off tt: the fixed VC start was wrong by
       90 to 130 mV at ss_cold and ff_hot, and the 4 us settling run could not
       remove it.
     - Serious
     - ``bench/settle.spice``: a bounded search with the output held by 1 F,
       then trials with the real capacitor (see
       ``failure_settling_search.rst``).
     - Every converter bench prints ``settle_trials``, ``settle_vc_mv`` and
       ``settle_gap_ma``; the measurements print the window's drift.
   * - W2
     - The high side turned on again about 2 ns after turning off at ff_hot
       and in four mismatch samples, while the on-chip VIN rang.
     - Serious
     - The same drag of the off high-side gates through Cgd appeared in the
       dead-time bench when LX fell hard after a cut pulse, and the low-side
       turn-on device became 20 um (``failure_gate_kick.rst``). In the
       converter, every segment now has a gate-sensed hold clamp on both
       gates, armed by the turn-off command once the gate is near its rail
       (``failure_off_gate_kick.rst``). ``stagger_faults`` is measured
       whatever the efficiency verdict.
     - ``staggers_1v8`` and ``staggers_1v0`` rows.
   * - W3
     - Bounce 70 to 77 % of the reference against 60 %: segment 4 alone
       commutates the peak current.
     - Serious
     - In part: the common turn-off step is built (``HS_STEP`` in
       ``timing_core``, ``step_bias``, the step devices in
       ``power_segment``); the high-side edge reads 59 % at tt, 51 % at
       ss_cold and 78 % at ff_hot of a reference that keeps the step
       (``doc/failure_bounce_commutation.rst``). Open at ff_hot, and the
       low side has no step yet. A third attempt (a lead cell, a weaker
       sink, a slower line; none kept) showed the tap step at 85 C, 0.77 to
       0.83 ns, as what holds ff_hot at 71 to 78 %: a line at 1.05 to 1.10 ns
       read 58 % there, but over 1.4 ns at -20 C.
     - ``step_level`` row and ``commutation`` bench (level, and each edge's bounce in mV, product and
       reference, at every corner); ``bounce`` row, listed in
       ``signoff/pending``.
   * - W4
     - Delay step 1.38 ns at tt against a nominal 1 ns.
     - Serious
     - The delay cell's starving devices, MIM and restoring inverter were
       resized: 0.95 to 1.02 ns at tt, 0.75 to 1.27 ns over every corner and
       temperature end on the schematic. Drawn, the X node's wiring makes the
       steps 1.26 to 2.10 ns; a starving pair of 15 / 7.6 um gives 0.74 to
       1.29 ns extracted (``signoff run signoff/timing_core.toml`` on the
       sources of commit b9a7bce) but 0.50 to 0.71 ns on the schematic, so it
       waits for the converter benches to simulate the extraction
       (``failure_timing_core_extraction.rst``).
     - ``delay_step_min`` and ``delay_step_max`` rows of the project's own
       configuration, on ``bench/taps.sp`` with the schematic core, and
       ``step_spread`` of ``signoff/timing_core.toml``; the planted faults
       ``tests/faults/delay_bias_mirror.patch`` must fail ``delay_step_max``
       and ``tests/faults/tap_cell_mismatch.patch`` ``step_spread``.
   * - W5
     - Dead time 6.7 ns at tt against a 2.5 ns plan.
     - Serious
     - The two interlock cells after the gate sensor are removed. The normal
       hand-overs give 3.4 to 4.5 ns at tt and at least 2.85 ns at ff_hot.
       The sensor, logic, predriver and final driver take about 2.4 ns, not
       the 1.5 ns of the plan, so about 2.5 ns is not reached.
     - ``dead_time``, ``dead_time_mismatch``.
   * - W6
     - The dead-time bench ran above the rating, with short pulses that ended
       before the high side started and the bias outputs tied to AVIN.
     - Serious
     - ``bench/deadtime.sp`` runs at the rated point from the real bias
       outputs, with cut pulses after the high side starts.
     - ``dead_time``, ``dead_time_mismatch``; ``tests/test_deadtime.py``.
   * - W7
     - Measurements passed dead circuits, and several tests were missing.
     - Moderate
     - Every measurement fails a still ground, a stuck output, a segment that
       never turns on and an error in either range of ``ea_loop``.
     - ``tests/``.
   * - W8
     - The bounce bench was not settled: the mean inductor current drifted
       from 71 to 110 mA in the window.
     - Moderate
     - Product and reference are two circuits simulated one after the other,
       each with its own search and window (``bench/bounce.sh``,
       ``failure_bounce_time.rst``). ``bounce.py`` holds each stage to the
       0.5 mA drift rule and fails when their mean inductor currents differ by
       more than 5 mA.
     - ``bounce`` row; ``tests/test_bounce.py``.
   * - W9
     - No wire loads at the top level on CMP, RST, IB_DLY, VC, RAMP and the
       hold lines, and the reference's tap 0 loaded as one predriver.
     - Moderate
     - Estimated wire loads in ``netlist/roundstep_buck.spice`` and on the
       reference's tap 0 lines (600 fF for the four extra predrivers).
     - Every converter bench.
   * - W10
     - Loop tones restarted at phase zero after the settling run.
     - Moderate
     - Open as written: the tones still start at phase zero with the measured
       run, 2 us before the window. Their start tail no longer reaches the
       figure, because ``loopgain.py`` reads the tones from one fit with a
       constant and a straight line over the window, 50 us on a 20 kHz grid
       (``failure_loop_tones.rst``). Before the fit, and on a 40 kHz grid over
       25 us, ff_hot gave no crossover.
     - ``phase_margin`` rows; ``tests/test_loopgain.py``.
   * - W11
     - Records named no runs.
     - Moderate
     - Notes written since name the run of each figure; older notes are
       unchanged.
     - ``doc/``.
   * - W12
     - Decks copied the board and used unexplained numbers.
     - Moderate
     - Converter decks share ``environment.spice``, ``start.spice``,
       ``saves.spice``, ``settle.spice`` and ``probes.spice``, with named
       parameters and labelled sections.
     - Every bench.
   * - V1
     - A slower gate slope cannot share the commutation.
     - Serious
     - Built as W3: the level, taken where segment 4 waits when tap 2
       falls, is 0.94 of the peak at tt, 0.83 at ss_cold and 1.18 at ff_hot.
     - ``step_level`` row (``commutation`` bench, ``level_pct``); ``bounce`` row.
   * - V2
     - The planned 2.5 ns dead time was shorter than its own chain.
     - Serious
     - As W5.
     - ``dead_time``.
   * - V3
     - A search with the output held misses VC by 0.6 to 2 mV.
     - Serious
     - Trials with the real capacitor follow the held ones, and the first
       whose mean inductor current meets the load within 0.4 mA is kept.
     - ``settle_gap_ma`` of every converter bench and the drift of its window.
   * - V4
     - CI would take 60 to 65 minutes.
     - Serious
     - Each window opens 2 us after the search. The search and the windows
       limit the step to 0.5 ns instead of 0.2 ns, held trials stop at 1 mV
       and a secant step under 0.5 mV ends the search, the 1.0 V range of
       ``deadtime`` reuses the recovery trips of the 1.8 V pairs
       (``failure_settling_search.rst``), and every deck uses ngspice's KLU
       solver instead of SPARSE 1.3. ``.ci/run`` on commit f11a6aa (sources) took
       1 h 23 min and 35,000 CPU seconds, within the 90 minutes but not the
       plan's 60 to 65; before KLU the run on commit 2fd1843 took 1 h 55 min
       and 48,400 CPU seconds, part of it beside other runs, and the CI of
       commit 60a8378 took 99 minutes. With the changes of X1 the ``.ci/run``
       on commit 6ca3ed6 took 47 min 16 s and 342 CPU minutes, over the
       45 minutes aimed at.
     - The CI wall time in the README.

Findings of the review of the corner work
-----------------------------------------

A third reading, of the corner work at commit 60a8378, raised ten more cases.
Those still open are listed in ``signoff/pending`` where they hold a row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - X1
     - CI needed 650 to 930 CPU minutes and could not end within 81 minutes on
       eight cores.
     - Serious
     - KLU in every deck; held trials at chgtol 1e-12; the kept real trial
       runs on into the window; ``bounce`` as two circuits; ``deadtime`` in
       one pass; the loop's measured run at chgtol 1e-12 and a 1 ns step;
       each converter run starts from the stored start of its kept trial
       (``bench/starts/``) (``failure_ci_time.rst``).
     - The bench time table and the CI wall time in the README: 47 min 16 s
       and 342 CPU minutes in the ``.ci/run`` on commit 6ca3ed6; 83 min and
       593 CPU minutes with stored starts in the ``.ci/run`` on commit
       ee1a67a, on a machine that ran the same ``deadtime`` 3.4 to 3.7 times
       slower. Open against the 45 minutes.
   * - X2
     - The reference takes the common turn-off step one cell before tap 0,
       which raised its own bounce by 7 to 9 %.
     - Serious
     - Open: the reference still takes the step early.
     - ``bounce`` row, listed in ``signoff/pending``.
   * - X3
     - The step's level is a slew set by a fixed sink and does not follow the
       peak current (67 % at ss, 4.2 V, -20 C; 235 % at ff, 2.7 V, 85 C).
     - Serious
     - Open.
     - ``step_level`` at the three corners only; ``bounce`` row.
   * - X4
     - At 10 mA a low-side gate falls through its on-level, rises above it
       and falls again in every cycle.
     - Serious
     - Open: the load-step benches do not yet count the stagger over their
       10 mA part.
     - None yet.
   * - X5
     - The real-capacitor trials stopped on the size of their own step, which
       admitted a current gap of 0.17 to 5 mA.
     - Serious
     - The first real trial whose mean inductor current meets the load within
       0.4 mA is kept, and the window opens from it unchanged
       (``failure_settling_search.rst``).
     - ``settle_gap_ma`` of every converter bench and the 0.5 mA drift rule
       of every window.
   * - X6
     - The core holds 2.5 pF of estimated wiring that extraction replaces,
       predriver 0 drives the hold lines of all five segments, and the delay
       step leaves 0.7 to 1.4 ns at four crossings.
     - Serious
     - Open.
     - ``extracted_core``, ``drawn_delay_step`` and ``crossings_delay_step``
       in ``signoff/pending``.
   * - X7
     - The bounce window drifted by 2 to 5 mA through the output capacitor.
     - Moderate
     - Each stage is searched with the real capacitor and held to the 0.5 mA
       drift rule, which ``bounce.py`` prints beside its millivolts.
     - ``bounce`` row; ``tests/test_bounce.py`` (a known drift, a stage over
       the rule in either order, a missing output).
   * - X8
     - Dead time 3.0 to 4.1 ns at tt against the plan's 2.5 ns.
     - Moderate
     - Open.
     - ``dead_time``, ``dead_time_mismatch``.
   * - X9
     - The tap steps are judged on the line, not at the power gates, where
       they were 0.50 to 0.58 ns apart at ff_hot.
     - Moderate
     - Open.
     - ``delay_step_min`` and ``delay_step_max`` on the line alone.
   * - X10
     - ``accuracy_mismatch`` has 0.4 points of margin, from the first stage's
       6 by 1 um mirror.
     - Moderate
     - Open.
     - ``accuracy_mismatch``.

Findings of the review of the drawn core
----------------------------------------

A fourth reading, of the drawn core at commit 3dc32a3, raised Y1 to Y7; those not
listed here are not entered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix or state
     - Covered by
   * - Y7
     - Efficiency at 1.8 V, 100 mA falls under 80 % at ss with VIN at 4.2 V
       and -20 C, a point that the three CI corners do not reach.
     - Serious
     - Open.
     - ``efficiency_vin_high`` in ``signoff/pending``.
