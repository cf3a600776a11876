* Solver options of the decks that run the power stage for microseconds: the whole-converter
* decks (steady, bounce, load step and loop) and deadtime
* Those of every deck, and a charge tolerance chgtol of 1e-13 C against ngspice's 1e-14. On the
* first microsecond of steady_1v8 at tt it took 10,532 Newton iterations against 14,739 (3,297
* time points against 4,754). With it, signoff sim at tt gave steady_1v8 84.281 % and 0.0271 %
* (84.28 % and 0.026 % with 1e-14 in the .ci/run on commit ddb6339) and bounce 200.8 / 393.8 mV
* (201.1 / 393.8 mV). It reads dead times about 0.1 ns short: deadtime at tt, 85 C gave
* 4.006 ns against 4.114 ns with 1e-14 and 4.121 ns with 1e-15, on the safe side of the
* specification's 1 ns (1e-12 gave 3.392 ns). The taps and commutation decks, which judge tap
* steps and their spread to hundredths of a nanosecond, keep ngspice's tolerance
* (doc/failure_ci_time.rst).
.include solver.spice
.options chgtol=1e-13
