CI over its time: shunts, the predriver's extraction and the machine's rate
==========================================================================

Failure
-------

``.ci/run`` on a clean clone of commit e8807b8, with an empty HOME, took
207 min 26 s of wall time and 1,512 CPU minutes and ended SIGNOFF FAIL for
``signoff/roundstep_buck.toml`` (``signoff/predriver.toml`` passed). Its spec
check took 12,167 s. What it printed:

- All 16 ``steady_1v8`` and ``steady_1v0`` runs were stopped by the bench
  time-out after 30 minutes, with their search done (5 to 7 trials) and the
  window partly run.
- All six loop runs stopped at the second trial of the search: "Timestep too
  small" 0.2 ps after the restart, at xboard.vin_w, and then at 1.54 us in
  each further trial.
- ``commutation`` at tt and ss_cold was stopped by the time-out after 30
  minutes.
- ``loadstep_1v8`` at ss_cold drifted by -0.504 mA through the output
  capacitor before its step (rule 0.5 mA).
- The planted fault ``interlock_sense_swap`` stops every tap, so the taps
  deck ends with an error at every corner. The faults check counts a run that
  gives no value as no catch.

What was seen
-------------

Each cause was taken apart on one bench at tt with ``signoff sim``:

- Shunts. ``loop_1v8`` with the converter's schematic and ``rshunt=1e12``
  stopped at its second trial as in CI; without the shunts, with the
  predriver's extraction, it ran through trials 2 to 6.
- The predriver's extraction. The commutation deck (two stages, product and
  reference) cut to its first 4 ns took 2,355 Newton iterations for 62 time
  points with the predriver's extraction, against 361 for 48 with its
  schematic, and its operating point 26 s against 3.6 s. In 60 s of wall time
  the whole deck reached 6.3 ns with the extraction (44 ns with SPARSE instead
  of KLU, 23 ns with gmin at 1e-10) and 527 ns with the schematic. The
  single-stage deadtime deck ran alike with either (one period at tt: 27.7 s
  and 1,518 time points with the extraction, 31.0 s and 1,529 with the
  schematic), and so did ``steady_1v8`` (3 minutes a 3 us trial with either,
  four runs at a time). The cause inside the two-stage deck was not found.
- The machine's rate. The sources of commit 2e3f2b4, which passed CI in
  5,941 s, ran ``steady_1v8`` at tt at the same 3 minutes a 3 us trial as the
  present sources, four runs at a time: about 60 s of wall time a simulated
  microsecond, and about 76 in CI with eight at a time. The README's figure of
  8.3 CPU seconds for one period of the deadtime deck at tt was 27.7 to 29.8 s
  on the same deck here, one thread, and a pure-Python loop of ten million
  additions took 4.9 s. A ``signoff sim`` of ``steady_1v8`` at tt took 387 CPU
  seconds when the search was last tuned and takes about 1,500 s of wall time
  now.

Fix
---

- ``rshunt`` only in ``bench/taps.sp``, the deck that simulates the timing
  core's extraction in ``signoff/timing_core.toml``; ``bench/solver.spice``
  sets KLU, gear and one ngspice thread a run.
- The converter benches simulate the predriver's schematic again, as they do
  the timing core's; both drawn cells are judged alone by their own
  configurations, and the converter on the extraction stays in
  ``signoff/pending`` as ``extracted_core``.
- ``steady_1v8`` and ``steady_1v0`` get a bench time-out of 60 minutes.
- ``deadtime`` drops the pulses cut at 0 and 3 ns, which ended before the
  first high-side tap like the 10 ns pulse that stays: six pairs instead of
  eight, 15.7 us of simulated time a run instead of 19.6 us.
- The loop benches go back to the plan's window: 25 us (50 periods) with tones
  on a 40 kHz grid from 40 to 520 kHz, instead of 50 us on a 20 kHz grid. The
  20 kHz grid was chosen when the plain transform gave no crossover at ff_hot
  (``failure_loop_tones.rst``); the least-squares fit that replaced it read the
  crossover there at 60.7 kHz, between the 40 and 120 kHz tones. Each loop run
  loses 25 us of its 70.
- ``interlock_sense_swap`` stays planted and is listed in ``signoff/pending``
  as a miss.

Not fixed
---------

At about 60 to 76 s of wall time a simulated microsecond, the converter
benches (16 steady runs of about 25 us, 6 load steps of about 42 us, 6 loop
runs of about 70 us, 3 bounce runs of two converters and 16 deadtime runs of
15.7 us) need more than the 90 minutes that CI is given on eight cores. The
CI wall time of the fixed sources is in the closing record of the run that
made it.

Second run
----------

``.ci/run`` on a clean clone of commit ddb6339 (the fixes above), started at
17:30, ran the 16 steady runs in 27 to 37 minutes each, the bounce runs in
49 to 58, the deadtime runs in about 18 and the load steps in 48 to 57, all
within their time-outs. ``loop_1v8`` at tt and at ss_cold needed 7 search
trials (21 us) before their 27 us window and were stopped by the loop
benches' 60-minute time-out during the window. 14 of the 16 deadtime runs gave
no figure: with six pairs the last pair ends exactly at the end of the run,
where the valley measure found nothing; the runs now go 10 ns further. The
other loop runs read 100.3 degrees at 45.5 kHz (1.8 V, ff_hot) and 91.7 to
103.1 degrees at 47 to 97 kHz (1.0 V), where the 50 us window had read 84.8
degrees at 60.7 kHz for 1.8 V at ff_hot: the 25 us window's reading is not
yet checked against the longer one. The load steps' time-out
rises to 90 minutes and the loop benches' to 120; that run was not repeated
within this record.


Third step: the cost of a simulated microsecond and of the search
-----------------------------------------------------------------

The run on commit ddb6339 spent about 1,700 CPU minutes: 16 steady runs of
about 27 us (7 search trials of 3 us and a 7 us window), 6 load steps of about
42 us, 6 loop runs of about 46 us, 3 bounce runs of two converters and 16
deadtime runs of 15.7 us. Each was taken apart with ``signoff sim`` at one
corner, six or eight runs at a time.

- Where a run's time goes. On the first microsecond of ``steady_1v8`` at tt,
  ngspice spent 46 of 62.6 s loading the devices, over 14,739 Newton iterations
  at 4,754 time points (930 rejected). Device bypass changed nothing, trtol=14
  cut the iterations by 20 % and gear's alternative, trap, by 27 %, and the
  charge tolerance chgtol cut them by 28 % at 1e-13, 46 % at 1e-12 and 56 % at
  1e-11 (ngspice's default is 1e-14).
- What the tolerance costs. ``deadtime`` at tt, 85 C read its least dead time
  4.121 ns with chgtol 1e-15, 4.114 ns with 1e-14, 4.006 ns with 1e-13, 3.825
  ns with 1e-13 and trtol=14, and 3.392 ns with 1e-12. ``steady_1v8`` at tt
  read 84.281 % and 0.0271 % with 1e-13 (84.28 % and 0.026 % with 1e-14 in CI),
  ``bounce`` at tt 200.8 / 393.8 mV (201.1 / 393.8 mV). So 1e-13 holds the
  converter's figures and moves edge timing by a tenth of a nanosecond, and
  1e-12 does not hold it.
- The search. In every converter run of that CI the first real-capacitor step
  was 1.2 to 1.9 times the sum of the real steps (2.9 to 3.5 times at ss_cold,
  1.8 V): the guess that the current answers a third as much as in a held
  trial is low, and 1.8 V runs take a third real trial. Tried and not kept:
  with half, the real trials of ``steady_1v8`` at tt and ss_cold and
  ``loop_1v8`` at ff_hot ended after two, but ``loadstep_1v8`` at ss_cold
  stopped on a 0.28 mV secant step at 0.575229 V, 0.22 mV short of the
  0.575445 V that a 0.25 mV secant stop reached two trials later, and its
  window drifted by -0.585 mA through the output capacitor (rule 0.5 mA). With
  a third and chgtol 1e-13 it drifted by -0.225 mA (-0.336 mA in the CI run with
  1e-14), with half and the 0.25 mV stop by -0.121 mA in 8 trials instead of 7.
- Tried and not kept: the amplifier's first stage started at 0.96 V, its
  settled level at tt, instead of 0.8 V. Its release at 0.8 V kicks VC up by
  0.15 V within 1 ns, and VC's settled mean lay 0.8 mV above its start against
  0.25 mV with the stage at 0.961 V (held trials of 16 cycles at tt). At tt the
  search then took 4 trials instead of 6, but ``steady_1v8`` at ss_cold ran
  out of held trials: the current that its trials read went 128, 123, 78, 128
  and 111 mA while VC moved by under 8 mV. Leaving the output alone in a held
  trial whose VC step was over 50 mV did not settle ss_cold sooner either.
  Trials of four cycles instead of six failed at ss_cold as well: the current
  read there stayed at 131 to 135 mA while VC moved by 8.7 mV, and the held
  trials ran out.
- The load step's window. In the CI run the output's lowest point came 4.5 to
  7.5 us after the step at every corner of both ranges, and its 2 us means
  were rising again 10 us after it; the window ran 20 us past the step.

Changed:

- ``bench/solver_power.spice``: the whole-converter decks and ``deadtime`` set
  chgtol to 1e-13; the dead times they read lie about 0.1 ns under those of
  1e-14, on the safe side of the 1 ns limit. ``taps`` and ``commutation``, which
  judge tap steps and their spread to hundredths of a nanosecond, keep
  ngspice's tolerance.
- ``loadstep_1v8`` and ``loadstep_1v0`` end 12 us after the step (16 us in all).
- ``bench/settle.spice`` (after the run below): the real-capacitor trials stop
  on a step under 0.2 mV alone.

Third run
---------

``.ci/run`` on a clean clone of commit 88cd1a9 (empty HOME), started at 01:39.
Read from its run folders while it ran, before its end:

- The 16 steady runs took 18 to 25 minutes each with eight at a time (27 to 37
  in the run on commit ddb6339), with 5 to 7 search trials, and gave the
  figures of that run: ``steady_1v8`` 84.28 / 88.58 / 82.12 % and 0.027 /
  0.012 / 0.039 % at tt / ss_cold / ff_hot, mismatch samples -1.45 to 1.23 %,
  stagger faults 0 everywhere, output drift at most 0.49 mA. The bounce runs
  took 29 to 41 minutes (51.0 / 49.1 / 69.3 %), the deadtime runs 12 to 16
  (least dead time 3.05 ns at ff_hot, -20 C; 3.75 to 3.94 ns over the ten
  mismatch samples at tt, 85 C).
- signoff started the runs in the order of the limits file's rows, steady
  first and loop last, whatever the order of ``[[bench]]`` in
  ``signoff/roundstep_buck.toml``; listing the benches longest first, tried in
  that commit, changed nothing and was taken back.
- Two load-step runs gave no figure. ``loadstep_1v8`` at tt stopped on a
  0.39 mV secant step after four trials and drifted by +0.645 mA before its
  step; with the earlier -0.585 mA at ss_cold, the secant stop is dropped.
  ``loadstep_1v0`` at ff_hot ran out of held trials: VC's held steps went
  -1.9, -5.4, +2.9, +2.8 and -1.4 mV (seven trials, the last a 0.34 mV secant step, with
  chgtol at 1e-14 in the run on commit ddb6339). With chgtol at 1e-13 the held
  phase does not settle this run within its six trials; its step rule needs
  damping or a secant before the tolerance can stay (listed in
  ``signoff/pending`` under undershoot_1v0 and settling_1v0).
- The whole ``.ci/run`` took 145 min 39 s of wall time and 1,036 CPU minutes
  (235 min and 1,707 CPU minutes on commit ddb6339) and stopped after
  ``signoff/roundstep_buck.toml`` with SIGNOFF FAIL, so
  ``signoff/timing_core.toml`` was not run. The spec check ended after 8,499 s
  with 15 of 23 rows passing. Besides the
  two load steps, ``loop_1v0`` at ss_cold ran out of search trials, and
  ``loop_1v8`` at ff_hot read a loop gain of 0.977 at its lowest tone (40 kHz),
  so no pair of tones bracketed 0 dB; ``signoff sim`` of the same deck and
  corner had read 1.127 there and 101.0 degrees at 47.1 kHz. The other loop
  runs read 90.6 to 102.9 degrees. All four are listed in ``signoff/pending``.
  After the run, ``signoff sim`` of ``loadstep_1v8`` at tt with the stop on a
  0.2 mV step alone took 5 trials and read 9.86 mV, settled before its step.


Fourth step: the search, the bounce stages, one pass of deadtime
----------------------------------------------------------------

The try that followed the third run did not finish its CI within 2 hours. On
this machine (eight cores; a pure-Python loop of ten million additions took
0.95 s against 4.9 s on the machine of the runs above) each bench was run
alone at tt with ``signoff sim ... --samples 0`` on the sources of the third
run: ``steady_1v8`` 372 s (seven trials), ``loadstep_1v8`` 400 s,
``loop_1v8`` 523 s, ``bounce`` 654 s, ``deadtime`` at 85 C 178 s,
``commutation`` 76 s and the extracted ``taps`` 47 s, mostly four to seven
runs at a time. With eight at a time a simulated microsecond costs about 1.35
times as much (``loop_1v8`` at tt: 16.7 against 12.5 s). At these rates the
spec check needed about 310 CPU minutes, over the 45 minutes on eight cores.
The same runs at ss_cold and ff_hot showed two searches that ran out of held
trials (``doc/failure_settling_search.rst``).

Solver settings, on a 7 us window of ``steady_1v8`` at tt from one start,
eight runs at a time, against a run with chgtol 1e-14 and a 0.2 ns step
(196 s; LX's means 1.8518, 1.8437 and 1.8424 V over 2 to 3, 3 to 5 and 5 to
7 us, the inductor's 112.7, 111.9 and 105.7 mA):

============================  =======  ===============================  ======================
Setting                       CPU      LX's means (V)                   inductor's means (mA)
============================  =======  ===============================  ======================
0.5 ns, chgtol 1e-13 (kept)   129 s    1.8523, 1.8436, 1.8425           112.7, 111.8, 105.4
0.7 ns                        120 s    1.8542, 1.8424, 1.8432           109.7, 110.8, 106.1
1 ns                          107 s    1.8510, 1.8440, 1.8420           107.4, 109.0, 105.7
trap                          109 s    1.8518, 1.8437, 1.8420           113.7, 111.8, 105.0
chgtol 1e-12                   88 s    1.8521, 1.8441, 1.8425           112.6, 112.5, 105.4
trtol 14                      110 s    1.8513, 1.8441, 1.8422           111.9, 111.7, 106.3
============================  =======  ===============================  ======================

With chgtol at 1e-12 in every converter deck, ``steady_1v8`` at tt read
84.36 % and 0.031 % against 84.29 % and 0.024 % with 1e-13, and ``loop_1v8``
98.05 against 98.57 degrees on the 40 kHz grid, but the mean inductor current
that a real-capacitor trial reads scattered by up to 0.7 mA from trial to
trial, and the reference of ``bounce`` at tt ran out of real trials. So only
the held trials, whose steps are read to about 0.1 mV of VC, run at 1e-12
(``option chgtol=1e-12`` in ``bench/settle.spice``; an ``option`` takes
effect on the next analysis after a ``reset``, not before it and not across a
pause), and the real trials and the windows keep 1e-13.

Changed:

- ``bench/settle.spice``: held steps follow the model slope or a secant of
  clean trials, the real trials keep the first trial within 0.4 mA of the load,
  and a deck with a window runs that trial on into it (``stop when time > 3u``,
  then ``resume``), so the window no longer repeats the kept trial's first 3
  us.
- ``bounce`` runs its two stages as two circuits, each with its own search
  (``doc/failure_bounce_time.rst``).
- ``deadtime`` runs its pairs once: at tt, 85 C it read 4.0072 ns against
  4.0059 ns with the first pass, in 156 s with eight runs at a time against
  178 s with fewer.
- The loop benches read their tones on a 20 kHz grid over 50 us again
  (``doc/failure_loop_tones.rst``); the measured run takes chgtol 1e-12 and a
  1 ns step.
- ``.ci/run`` runs the drawn cells' configurations on one core each beside the
  converter's.
A ``.ci/run`` on a clean clone of commit 9b9553e, before the window check of
``failure_settling_search.rst`` and before trtol, was stopped after 18 minutes:
``steady_1v8`` at ff_hot had given no figure (drift -0.594 mA), and the sixteen
steady runs had taken 337 to 478 s each with eight at a time beside the two
drawn cells' configurations. At those rates the whole spec check would have
needed about 45 minutes.

The loop benches' measured run was tried with longer step limits at tt:
85.56 degrees with 1 ns (757 s), 69.37 with 1.5 ns (721 s) and 82.47 with 2 ns
(712 s), and with chgtol 1e-11 and 2 ns the window drifted by 49.5 mA. The
1 ns limit stays.

Tried and not kept: trtol at 14 in the converter decks. ``signoff sim`` at tt
gave ``steady_1v8`` 84.34 % and 0.028 % against 84.28 % and 0.029 %,
``loadstep_1v8`` 9.93 mV against 9.85 mV and ``bounce`` 50.93 % against
50.90 %, but in a ``.ci/run`` on a clean clone of commit bcdc9a7 the real
trials' current stayed near +1 mA while VC moved by 0.24 mV a trial, and
``steady_1v0`` at tt and two mismatch samples of ``steady_1v8`` ran out of
trials; that run was stopped after 18 minutes. Held trials at chgtol 1e-11 read the first trial's current
13 mA away from a trial at 1e-12 from the same start, so the held trials stay
at 1e-12.

Fourth run
----------

``.ci/run`` on a clean clone of commit 6ca3ed6, with an empty HOME and
nothing else on the machine, passed: SIGNOFF OPEN for the converter (bounce
at ff_hot, model_agreement and the listed fault miss), SIGNOFF PASS for the
timing core and the predriver. It took 47 min 16 s of wall time and 342 CPU
minutes, over the 45 minutes aimed at. The spec check took 2,751 s; its runs
are in the README's bench time table (``doc/bench_time.py``). The steady runs
took 6.0 to 8.4 minutes each, the loop runs 10.5 to 14.8, the load steps 9.9
to 14.1 and the bounce runs 10.1 to 11.4; the loop runs start late in the
order of the rows and set the end of the check. Every search settled and
every converter run gave its figures; the windows drifted by at most 0.44 mA
(the product stage of ``bounce`` at ff_hot) and the loop windows by at most
0.14 mA.


Fifth run: the same sources past 2 hours, and stored starts
-----------------------------------------------------------

``.ci/run`` on a clean clone of commit c27fd0d, whose sources differ from
commit 6ca3ed6 in documents and comments alone, passed on this machine but
took 2 h 18 min of wall time and 951 CPU minutes (57,036 s of user time), and
the CI of that commit ran past its 2 hours and failed. Its spec check took
7,966 s: the same runs, with the same figures as on commit 6ca3ed6, took 2.8
times the CPU time in all (``steady_1v8`` at tt 1,021 s against 6.0 to 8.4
minutes for a steady run in the bench time table of commit 6ca3ed6;
``loop_1v0`` at ff_hot 2,671 s, the longest). The machine's rate moves by that
much from one run to another (the second step above saw the same), so CI has
to fit its 2 hours at the slow rate.

Where the time went: the settling search. In that run the 34 searches (16
steady runs, 6 load steps, 6 loop runs and the 6 stages of ``bounce``) took
5 to 8 trials of 3 us each, 18 to 24 us of simulated time a run against a
window of 5 to 16 us after the kept trial (52 us for the loop runs), so the
searches held more than half of the converter benches' time.

Fix: each converter deck includes a table of stored starts
(``bench/starts/``, written by ``bench/starts.py``). A row holds the key of a
run (supply, temperature, mismatch switch, seed) and the start of the trial
that its search kept. A run that finds its row begins with a real-capacitor
trial from that start, judged by the same gap and drift rules. A start that
misses the load by 5 mA or more, or three real trials from it that are not
kept, return the search to its held trials, so a stale table costs trials and
never a figure.

The tables were written from the searches of ``signoff sim`` on the sources
of commit c27fd0d, each stopped at the trial that met the gap rule, with the
kept trial's start printed. Two of those trials had failed the drift rule in
the ``.ci/run`` on commit c27fd0d (``steady_1v8`` at ff_hot, -0.596 mA, and
``loadstep_1v0`` at ss_cold, 0.500 mA), so these two rows come from whole
runs from the stored start, which left that trial and kept the next one.
Checked with ``signoff sim`` one run at a time: ``steady_1v8`` at tt kept its
first trial and read 84.279 %, 0.0292 % and a drift of -0.173 mA, as in the
run on commit c27fd0d; at ff_hot it kept its second trial, 82.101 % against
82.104 %; ``loadstep_1v0`` at ss_cold kept its second, 8.428 mV as before; and
``steady_1v8`` with tt devices at 2.7 V and -20 C found the row of ss_cold,
missed the load by 181 mA, went back to held trials and settled in nine
trials, the path of a stale table.

Sixth run
---------

``.ci/run`` on a clean clone of commit ee1a67a, with an empty HOME and nothing
else on the machine, passed: SIGNOFF OPEN for the converter (bounce at ff_hot,
model_agreement and the listed fault miss), SIGNOFF PASS for the timing core
and the predriver, 172 tests passed. It took 83 min 0 s of wall time and 593
CPU minutes (35,588 s of user time); the spec check took 4,727 s. All 34
searches kept the first trial of their stored start, and every figure of the
README's results table is that of the run on commit 6ca3ed6 but accuracy_1v8
at ff_hot (0.04535 % against 0.04496 %). The machine ran slower than in the
run on commit c27fd0d: ``deadtime``, which has no search, took 8.8 to 11.4
minutes a run against 6.4 to 8.3. ``deadtime`` (27 %) and the loop runs (29 %,
26 to 30 minutes each, 52 us of window) now take the largest shares.

Not met: the 45 minutes and about 240 CPU minutes that CI is aimed at, at the
rate of this machine in this run. At the rate of the run on commit 6ca3ed6,
where ``deadtime`` ran 3.4 to 3.7 times as fast, the same runs would take
about 170 CPU minutes: an estimate from the rates of ``deadtime``, not a run.

