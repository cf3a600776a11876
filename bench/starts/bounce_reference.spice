* Stored starts of bounce_reference: written by bench/starts.py from the settling searches of signoff sim on the sources of commit c27fd0d, each run stopped at the trial that met the gap rule, and the full runs of steady_1v8 at ff_hot and loadstep_1v0 at ss_cold, whose earlier kept trials failed the drift rule, do not edit by hand
* Each row: supply (V), temperature (C), mismatch switch, seed, then the kept trial's
* vc0, il0, d2_0, vout0, vout_mean (bench/settle.spice)
.control
set stored_fields = 9
compose stored_starts values
+ 2.7 (-20) 0 1 0.584577 0.036516 1.00873 1.80067 1.80023
+ 3.6 27 0 1 0.673144 (-0.058378) 0.960762 1.80072 1.80036
+ 4.2 85 0 1 0.809456 (-0.100269) 0.92173 1.80077 1.80057
.endc
