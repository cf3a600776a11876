* Stored starts of steady_1v8: written by bench/starts.py from the settling searches of signoff sim on the sources of commit c27fd0d, each run stopped at the trial that met the gap rule, and the full runs of steady_1v8 at ff_hot and loadstep_1v0 at ss_cold, whose earlier kept trials failed the drift rule, do not edit by hand
* Each row: supply (V), temperature (C), mismatch switch, seed, then the kept trial's
* vc0, il0, d2_0, vout0, vout_mean (bench/settle.spice)
.control
set stored_fields = 9
compose stored_starts values
+ 2.7 (-20) 0 1 0.587892 0.040757 1.0087 1.80075 1.8003
+ 3.6 27 0 1 0.677729 (-0.0542675) 0.960722 1.80093 1.80056
+ 3.6 27 1 1 0.668722 (-0.05419) 0.953336 1.79438 1.79401
+ 3.6 27 1 2 0.68224 (-0.0540801) 0.951797 1.79797 1.7976
+ 3.6 27 1 3 0.669368 (-0.0529098) 0.942572 1.80997 1.8096
+ 3.6 27 1 4 0.685604 (-0.054055) 0.956507 1.79943 1.79906
+ 3.6 27 1 5 0.677088 (-0.0538274) 0.96411 1.80731 1.80694
+ 3.6 27 1 6 0.675421 (-0.0550499) 0.960064 1.7784 1.77805
+ 3.6 27 1 7 0.684028 (-0.054947) 0.96279 1.79306 1.79269
+ 3.6 27 1 8 0.666782 (-0.05525) 0.965372 1.79063 1.79027
+ 3.6 27 1 9 0.680095 (-0.0538576) 0.960711 1.82269 1.82232
+ 3.6 27 1 10 0.656474 (-0.0545029) 0.955421 1.77437 1.77401
+ 4.2 85 0 1 0.813754 (-0.0979195) 0.921687 1.80093 1.80071
.endc
