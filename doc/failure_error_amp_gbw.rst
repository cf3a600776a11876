Error amplifier bandwidth below 5 MHz at ss_cold
================================================

Design
------

The error amplifier is a two-stage Miller OTA with a PMOS input pair (XM3,
XM4) on a 20 uA tail and an NMOS second stage (XM7) at 50 uA. The Miller
capacitor XC1 runs from the first-stage output through the nulling resistor
XR1 to OUT. The GBW is gm of the pair over 2 pi XC1, and the bias current that
sets gm moves from 6.6 uA at ss_cold to 14 uA at ff_hot.

Failure
-------

The first cut used a 3.6 pF capacitor, a pair of W = 20 um and an 8.9 kOhm
nulling resistor. The resistor was about four times 1/gm of XM7, so it moved
the Miller zero into the left half plane at about 7 MHz, where it lifted the
gain around crossover. The unity-gain bandwidth with a 1 pF load spread from
3.5 MHz at ss_cold to 36 MHz at ff_hot. Reducing XR1 to 3 kOhm removed the
spread but left 2.9 MHz at ss_cold, below the 5 MHz floor.

Fix
---

XR1 is 3 kOhm (near 1/gm of XM7), XC1 is one 30 x 30 um MIM cell (1.8 pF) and
the pair is W = 40 um. The open-loop results with a 1 pF load are:

========  ========  ====================  ==============
Corner    GBW       Unity-gain margin     DC gain
========  ========  ====================  ==============
tt        12.8 MHz  85 deg                76 dB
ss_cold   9.1 MHz   87 deg                76 dB
ff_hot    17.5 MHz  82 deg                71 dB
========  ========  ====================  ==============

Note that the amplifier's own loop in the Type-3 network crosses over between
2.5 and 10 MHz, so it is the ``ea_loop`` testbench, not this table, that the
phase margin row judges.
