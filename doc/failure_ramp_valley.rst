Ramp valley followed the bias current
=====================================

Design
------

The ramp capacitor returns to the node VAL, and the reset switch shorts RAMP to
VAL. The reset charge therefore stays inside the block, and VAL only carries
the steady charging current. VAL sets the valley of the ramp.

Failure
-------

The first cut made VAL from half of IB through a 37 kOhm res_high_po. With the
10 uA stand-in the valley held 0.30 to 0.31 V. With the bias block, whose
branch current runs from about 6.6 uA at ss_cold to about 14.7 uA at ff_hot,
the valley moved from 0.22 V to 0.38 V. At ff_hot it sat above a VC of 0.35 V,
so CMP stayed high past the end of the reset pulse.

Fix
---

VAL now comes from the source-gate voltage of a PMOS diode (XM26) less the
gate-source voltage of an NMOS follower (XM27). Both run near weak inversion,
so a 30% change of IB moves the valley by about 20 mV, and their threshold
shifts over corners largely cancel. XR7 (60 kOhm) draws more than the largest
charging current so that the follower never turns off.

=================  ========  =======  =======
Bias               tt        ss_cold  ff_hot
=================  ========  =======  =======
10 uA stand-in     0.314 V   0.316 V  0.313 V
Bias block         0.313 V   0.295 V  0.335 V
=================  ========  =======  =======
