* Solver options of every transient deck
* KLU and gear integration. One ngspice thread a run, because signoff runs eight decks at once
* on eight cores. The decks that simulate the timing core's extraction add rshunt (bench/taps.sp).
.options klu method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.control
set num_threads=1
.endc
