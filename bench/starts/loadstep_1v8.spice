* Stored starts of loadstep_1v8: written by bench/starts.py from the settling searches of signoff sim on the sources of commit c27fd0d, each run stopped at the trial that met the gap rule, and the full runs of steady_1v8 at ff_hot and loadstep_1v0 at ss_cold, whose earlier kept trials failed the drift rule, do not edit by hand
* Each row: supply (V), temperature (C), mismatch switch, seed, then the kept trial's
* vc0, il0, d2_0, vout0, vout_mean (bench/settle.spice)
.control
set stored_fields = 9
compose stored_starts values
+ 2.7 (-20) 0 1 0.575436 (-0.061719) 1.00898 1.80069 1.80025
+ 3.6 27 0 1 0.663993 (-0.148532) 0.960954 1.80083 1.80049
+ 4.2 85 0 1 0.797149 (-0.18861) 0.92199 1.80081 1.80062
.endc
