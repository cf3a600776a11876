Settling search of the converter benches
========================================

Failure
-------

The converter benches started from VC = 0.3 V + (VOUT + 0.072 V)/5, which
holds at tt and 1.8 V only, and settled for 4 us before their windows. At
ss_cold and ff_hot, in the 1.0 V range and for most mismatch samples, the output
was still moving in the window by 2 to 117 mA through the output capacitor, and
the 0.5 mA rule voided the runs. The slow pole at the Type-3 zero on the output
filter's pole decays with 10 to 16 us, so no affordable lead-in removes a wrong
start.

Fix
---

``bench/settle.spice`` searches the steady state before the window. Each trial
starts from the held operating point at a CLK edge and runs six cycles with the
output capacitor made 1 F. VC is moved until the current that the inductor
settles to, extrapolated from its valleys at the last CLK edges, equals the
load. Far from the answer the charge balance on LX gives the step instead. The
amplifier's settled FB, scaled by the divider ratio read at the operating
point, gives the output that the loop regulates to. Trials with the real 20 uF
capacitor then correct VC alone, and start the capacitor at its CLK-edge value
rather than its mean. The search prints its trials and its last steps
(``settle_trials``, ``settle_vc_mv``, ``settle_vout_mv``), and a search that
runs out of trials stops the run before any data is written, so its figures
fail.

What the waveforms showed
-------------------------

The runs below are held trials of ``steady_1v8`` at tt, simulated by hand from
the deck that ``signoff sim signoff/roundstep_buck.toml steady_1v8 --corner tt``
writes, with the control block replaced by one transient of 3 or 4 us.

- With the amplifier's first stage pinned at 0.8 V, VC and FB were kicked by
  120 mV and 74 mV in the first 5 ns, and took two cycles to recover. Pinned at
  its measured mean (0.9607 V), with the inductor at its measured valley, the
  kick was gone and the per-cycle means of VC moved by under 0.1 mV from the
  second cycle on. Each trial carries both to the next.
- With the time step limited to 1 ns, the mean of LX moved by up to 9 mV from
  one cycle to the next and the inductor's cycle mean wandered by 1 to 2 mA,
  so no trial could place VC within 1 mV. With the step limited to 0.2 ns, or
  with reltol at 1e-4, the wander was gone and both runs agreed within 0.1 mA,
  and the 0.2 ns run took no longer.
- With the step limited to 0.5 ns, the means of LX over the second and third
  microsecond of a held trial differed from those of the 0.2 ns run by 0.7 and
  0.2 mV. ``steady_1v8`` at tt then gave 0.0202 % and 85.78 % against 0.0223 %
  and 85.80 % at 0.2 ns, with a drift of -0.14 against -0.16 mA, in 387 CPU
  seconds against 689 (``signoff sim signoff/roundstep_buck.toml steady_1v8
  --corner tt --samples 0``, before and after). Every converter bench now
  limits its step to 0.5 ns.
- The held trials only have to bring VC within reach of the real-capacitor
  trials, which move it by 1.3 to 1.8 mV anyway, so they stop at 1 mV. A
  secant step of the real-capacitor trials under 1 mV also ends the search,
  because the secant leaves a small part of its step: the steps that followed
  one were 0.03 to 0.14 mV. ``steady_1v8`` at tt and ``loop_1v8`` at ff_hot
  needed five trials where they had needed seven and eight.
- A correction by the charge balance alone, against a fixed stage resistance
  of 0.3 ohm, stalled at ss_cold, where the valley current is near zero at
  100 mA and the dead time makes LX depend steeply on the inductor current: the
  balance stayed at 25 to 32 mV while VC moved by 4 mV a trial. The current's
  extrapolation, and an extrapolation of steps that shrink by a steady ratio,
  replace it near the answer.
- Trials with the real capacitor that started it at its mean kept asking for
  0.25 to 0.3 mV less VC each time at tt and ff_hot, because the 1.5 mV ripple
  put the capacitor away from its mean at the CLK edge. They now start it at
  the edge value read in the trial before.

The restart pins VC and the amplifier's first stage to their means. Pinning
VC to its value at the CLK edge instead would put the ripple's phase into C2
(27 pF behind 472 kOhm), which then decays over 13 us.

A secant stop too loose for a light load
----------------------------------------

``loadstep_1v8`` at ss_cold gave no figure in ``.ci/run`` on commit 2fd1843:
its real-capacitor trials stopped on a secant step of 0.52 mV, under the
1 mV secant stop, and the output then moved by 0.57 mA through the output
capacitor before the step, against the 0.5 mA rule. At 10 mA and 2.7 V the
secant left a larger share of its step than the stop assumed. The secant stop
is now 0.5 mV; ``signoff sim signoff/roundstep_buck.toml loadstep_1v8 --corner
ss_cold --samples 0`` then took seven trials, ended 0.28 mV from the last VC
and read 8.84 mV of undershoot. The other benches have not been rerun with
the tighter stop.

Held steps that overshot, and a stop on the current
---------------------------------------------------

``signoff sim signoff/roundstep_buck.toml loadstep_1v0 --corner ff_hot
--samples 0`` and ``loop_1v0 --corner ss_cold`` ran out of their six held
trials on the sources of this note's first commit (chgtol 1e-13). The current
that each trial read lay on one line against VC, within about 1 mA (5.7 mA/mV
at ff_hot against a modulator gain over r_loop of 5.2 mA/mV, 7.0 against 7.5
at ss_cold), but the steps did not follow it. Two rules sent them past the
answer: the extrapolation of held steps that shrink by a steady ratio
multiplied a step of 1.39 mV into 5.4 mV, and the loop resistance read from
the valley ratio (0.46 to 1.86 ohm) scaled other steps by up to 2.6. The trial
right after a far step read its current up to 13 mA off the line of the later
trials.

Fix: near the answer a held step uses the modulator gain over r_loop, or the
secant of the last two trials where both started from a near step, between a
quarter and 1.5 times that slope. The extrapolation of shrinking steps is
gone. The held phase then ended in three or four trials in every run tried
(steady_1v8 at tt and ss_cold, steady_1v0 at ff_hot, loadstep_1v8 at tt and
ss_cold, loadstep_1v0 and loop_1v0 at ff_hot, loop_1v0 at ss_cold, loop_1v8
at tt and ff_hot).

The real-capacitor trials now end on the current, as review finding X5 asks:
the first trial whose inductor current over its last two cycles meets the load
within 0.4 mA is kept, and the window opens from that trial without a further
step, so the drift rule of the measurement judges the state that the search
measured. Near the answer that reading scatters by up to 0.4 mA from trial to
trial (steady_1v8 at tt read -0.42, +0.38 and -0.16 mA at VCs 0.1 mV apart),
over four cycles as over two, which sets the tolerance. The first real step
takes the current to answer 0.6 times the modulator gain over r_loop: the
secants of the first two real trials were 0.60 to 0.63 of it at 1.8 V and
100 mA at every corner, 0.45 for loop_1v0 at ss_cold and 0.36 for
loadstep_1v0 at ff_hot. A secant replaces that guess only between trials at
least 0.2 mV apart.

The reading over two cycles can miss the window's drift: ``steady_1v8`` at
ff_hot kept a trial at -0.35 mA whose window then drifted by -0.594 mA, and
the run gave no figure in a ``.ci/run`` on a clean clone of commit 9b9553e,
stopped after its steady runs. A deck with a window now also names the
instants at which its measurement reads the drift (two CLK edges, or the two
halves before the load step), the search reads the same drift from the kept
trial's window, and a window that drifts by 0.45 mA or more counts as one more
real trial with its drift as the gap. Rerun with that check, the same run
kept its seventh trial with -0.053 mA in the deck and -0.055 mA in the
measurement. The first held trial, which starts the amplifier's first stage
off its mean, no longer ends the held phase. A rule that let only a trial
started from a near step end it ran mismatch sample 6 of ``steady_1v8`` at tt
out of its six held trials (held readings 10 mA apart at one VC after a far
step) in a ``.ci/run`` on a clean clone of commit 947d8a8, stopped there; the
held phase may now take eight trials.

A deck with a window (steady, load step, bounce) runs its real trials as the
start of the window: each pauses after six cycles (``stop when``), and a kept
trial resumes into the window, so the window no longer repeats the trial's
first 3 us. The loop benches rerun the kept trial with their tones on.

Tried and not kept: a held output made of the real capacitor with 1 F behind
0.1 ohm, so that the held trials would keep the switching ripple that moves
VC between the held and the real answer. At tt it put the held answer 3.8 mV
from the real one (1.3 mV with 1 F alone), and at ss_cold the held trials ran
out.
