Ramp amplitude outside the range at ff_hot
==========================================

Design
------

The ramp charges a 30 x 30 um MIM capacitor (XC2) with a copy of the current
that an amplifier forces through XR6, where the voltage across XR6 is AVIN/5
from a res_high_po divider. The slope is therefore AVIN / (5 XR6 XC2), and the
amplitude that sets the modulator gain is the slope times the 500 ns period.
The supply term cancels, but the product of the resistor and capacitor corners
does not.

Failure
-------

The first cut set the amplitude to AVIN/5 at tt. At ff_hot the resistors are
about 10% low (12.5% low at 30 C, 2.8% back at 85 C) and the MIM is 11% low,
so the slope rose by a factor of 1.26 and the amplitude reached 1.31 times
AVIN/5. At ss_cold it fell to 0.84 times AVIN/5.

Fix
---

XR6 was lengthened from 257 um to 286 um, which places the typical amplitude
at 0.97 of AVIN/5, midway between the two RC corners. The testbench results
with VC between 0.35 and 1.2 V are:

========  ======  =========================  =========================
Corner    AVIN    Slope x period / (AVIN/5)  Peak to valley / (AVIN/5)
========  ======  =========================  =========================
tt        3.6 V   0.97                       0.91
ss_cold   2.7 V   0.78 to 0.79               0.72
ff_hot    4.2 V   1.22                       1.15
========  ======  =========================  =========================

Only about 3% of margin is left on each side. The mirror (XM9, XM10) and the
amplifier pair were enlarged so that mismatch moves the slope by 1.2% (one
sigma, 20 samples at tt), down from 2.3%. The peak to valley figure is lower
still at ss_cold because the reset pulse widens to 38 ns there and shortens the
charging time. If you need more margin, a slow servo that compares the ramp
peak with a second divider tap and trims the charging current removes the RC
spread entirely.
