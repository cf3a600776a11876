Loop tones that move the output
===============================

Failure
-------

The loop benches inject five tones of 2 mV between the output and VSENSE. The
search runs without them, and they start at phase zero with the measured run.
At tt in the 1.8 V range the output then moved by 0.6 mA through the output
capacitor over the 25 us window, measured between the window's ends where
every tone has the same phase, against the 0.5 mA settling rule, so the run
gave no figure (``signoff sim signoff/roundstep_buck.toml loop_1v8 --corner
tt``). The same waveform, read without the settling rule, gave a crossover of
81 kHz with 85 degrees of margin.

The start of each tone excites the loop's slow pole (the Type-3 zero on the
output filter's pole, 10 to 16 us), and that tail does not repeat over the
window. Holding the tones in the search does not work: with the output held
they move VC by millivolts, and with the real capacitor they move the
inductor's mean current by up to 10 mA over the cycles that the search reads.

Fix
---

The tones are now 0.5 mV each, which shrinks their start transient by four.
Keeping their phase across the restart (finding W10) stays open.

Second failure
--------------

With 0.5 mV tones on a 40 kHz grid, ff_hot gave no figure in either range:
no pair of tones bracketed 0 dB. The 1.8 V run read |T| of 0.47 at 40 kHz
and 0.43 at 120 kHz (``signoff sim signoff/roundstep_buck.toml loop_1v8
--corner ff_hot --samples 0``). The load step at ff_hot undershoots by
11.6 mV for 90 mA, which points to a crossover near 62 kHz, and the Type-3
network's values give a gain of about 5 at 20 kHz. Where the gain is high the
sense tone is small (0.1 mV for 0.5 mV injected), and the plain transform of
each tone over the window also took in the output's drift and the slow tail
of the tones' start. That common part pulled every reading towards 1 and
below. A 50 us window on a 20 kHz grid alone read 0.82 at 20 kHz and 0.80 at
60 kHz.

Fix
---

``measure/loopgain.py`` now reads the tones from one least-squares fit over
the window that also holds a constant and a straight line. The line takes up
the drift and most of the tail. The window is 100 periods (50 us) with tones at
20, 60, 100, 180 and 260 kHz, so that the crossover has at least three whole
periods of its lower tone in the window at every corner. On the same ff_hot
data the fit reads 1.81 at 20 kHz and 1.01 at 60 kHz, and a crossover of
60.7 kHz with 85.6 degrees of margin, in line with the load step. The tones
still start at phase zero with the measured run (finding W10 stays open).
The longer window costs about 10 CPU minutes a loop run.

Before the fit, the smaller tones had also cost accuracy at the lowest tone.
A ``.ci/run`` on a clean clone with the plain transform read the 1.8 V
crossover at 47 kHz with 120.5 degrees of margin at tt, where the 2 mV run
above read 81 kHz with 85 degrees. The phase at each tone is printed in the
run's post log.

Back to the 20 kHz grid
-----------------------

To save time the loop benches once read a 40 kHz grid over 25 us, as the plan
had it. At ff_hot, 1.8 V, the crossover lies near 40 kHz, on the lowest tone:
``loop_1v8`` read 0.98 there and no pair of tones bracketed 0 dB in the
``.ci/run`` on commit 88cd1a9, and 0.977 again in ``signoff sim
signoff/roundstep_buck.toml loop_1v8 --corner ff_hot --samples 0`` with the held
steps of ``failure_settling_search.rst``, where an earlier ``signoff sim`` had
read 1.13 and 101 degrees at 47 kHz. One period of the lowest
tone in the window cannot be told from the slow tail of the start: a fit
with a quadratic term as well read the 40 kHz tone at tt as 1.00 instead of
1.48. The benches are back on the 20 kHz grid over 50 us, where the lowest
tone reads well above 1 (1.49 at ff_hot, 1.8 V, crossover 30.3 kHz and 70.2
degrees; 6.13 for 1.0 V at ff_hot), and their measured run takes chgtol
1e-12 and a 1 ns step to pay for the longer window (``failure_ci_time.rst``).
The 20 kHz tone is still one period of the window, so a crossover below
60 kHz is read between a tone of one period and one of three
(``signoff/pending``, ``loop_window``).
