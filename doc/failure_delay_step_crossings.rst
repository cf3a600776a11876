Delay step at the crossing corners
==================================

Failure
-------

The delay cell is current-starved and charges a MIM capacitor to the switching
point of its restoring inverter. Its step grows with the capacitance and the
supply and falls with the starving current, which the bias block derives from
a ``res_high_po`` resistor, so the step follows the resistor and capacitor
corners and VIN together. The CI corners pair high passives with 2.7 V
(ss_cold) and low passives with 4.2 V (ff_hot), where the two effects cancel,
and there the step stays within 0.77 to 1.27 ns. The crossing corners add
them instead. ``make crossings`` (``doc/crossings.md``) read every tap step of
both lines:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Step
     - Limit missed
   * - ss_cold_vhigh (high passives, 4.2 V)
     - up to 1.594 ns at -20 C
     - at most 1.4 ns
   * - ff_hot_rc_high (high passives, 4.2 V)
     - up to 2.052 ns at -20 C, 1.41 ns at 85 C
     - at most 1.4 ns
   * - ff_hot_vlow (low passives, 2.7 V)
     - down to 0.612 ns at 85 C
     - at least 0.7 ns
   * - ss_cold_rc_low (low passives, 2.7 V)
     - down to 0.605 ns at 85 C
     - at least 0.7 ns

The transistor corner matters less: sf and fs stay within 0.78 to 1.34 ns.
Both lines and both edges move together, and the falling taps are the
longest.

Fix
---

Not made yet, and listed as ``crossings_delay_step`` in ``signoff/pending``.
The starving current has to track VIN over R, or the cell needs a switching
point that does not move with VIN, so that the supply term stops adding to the
RC term.
