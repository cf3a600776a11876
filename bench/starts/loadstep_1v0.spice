* Stored starts of loadstep_1v0: written by bench/starts.py from the settling searches of signoff sim on the sources of commit c27fd0d, each run stopped at the trial that met the gap rule, and the full runs of steady_1v8 at ff_hot and loadstep_1v0 at ss_cold, whose earlier kept trials failed the drift rule, do not edit by hand
* Each row: supply (V), temperature (C), mismatch switch, seed, then the kept trial's
* vc0, il0, d2_0, vout0, vout_mean (bench/settle.spice)
.control
set stored_fields = 9
compose stored_starts values
+ 2.7 (-20) 0 1 0.450798 (-0.103262) 1.01121 1.00077 1.00064
+ 3.6 27 0 1 0.511773 (-0.130957) 0.963253 1.00073 1.00076
+ 4.2 85 0 1 0.608811 (-0.145033) 0.925198 1.00073 1.00086
.endc
