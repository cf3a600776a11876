* Stored starts of steady_1v0: written by bench/starts.py from the settling searches of signoff sim on the sources of commit c27fd0d, each run stopped at the trial that met the gap rule, and the full runs of steady_1v8 at ff_hot and loadstep_1v0 at ss_cold, whose earlier kept trials failed the drift rule, do not edit by hand
* Each row: supply (V), temperature (C), mismatch switch, seed, then the kept trial's
* vc0, il0, d2_0, vout0, vout_mean (bench/settle.spice)
.control
set stored_fields = 9
compose stored_starts values
+ 2.7 (-20) 0 1 0.46312 (-0.0118549) 1.0109 1.00086 1.00066
+ 3.6 27 0 1 0.52574 (-0.0437137) 0.962956 1.00078 1.00078
+ 4.2 85 0 1 0.626134 (-0.0597193) 0.924797 1.0008 1.00091
.endc
