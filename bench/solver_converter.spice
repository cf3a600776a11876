* Solver options of the whole-converter decks (steady, bounce, load step and loop)
* Those of the power-stage decks, with the truncation-error factor trtol at 14 against ngspice's 7.
* With it, signoff sim at tt gave steady_1v8 84.34 % and 0.028 % against 84.28 % and 0.029 %,
* loadstep_1v8 9.93 mV against 9.85 mV and bounce 50.93 % against 50.90 %. It moved the dead
* times of the deadtime deck by 0.2 ns, so that deck keeps ngspice's factor
* (doc/failure_ci_time.rst).
.include solver_power.spice
.options trtol=14
