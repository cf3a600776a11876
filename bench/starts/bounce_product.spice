* Stored starts of bounce_product: written by bench/starts.py from the settling searches of signoff sim on the sources of commit c27fd0d, each run stopped at the trial that met the gap rule, and the full runs of steady_1v8 at ff_hot and loadstep_1v0 at ss_cold, whose earlier kept trials failed the drift rule, do not edit by hand
* Each row: supply (V), temperature (C), mismatch switch, seed, then the kept trial's
* vc0, il0, d2_0, vout0, vout_mean (bench/settle.spice)
.control
set stored_fields = 9
compose stored_starts values
+ 2.7 (-20) 0 1 0.587892 0.040757 1.0087 1.80075 1.8003
+ 3.6 27 0 1 0.677729 (-0.0542675) 0.960722 1.80093 1.80056
+ 4.2 85 0 1 0.813563 (-0.0976108) 0.92168 1.801 1.80071
.endc
