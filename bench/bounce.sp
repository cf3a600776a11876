* bounce: converter and its single-tap reference, 1.8 V and 100 mA

* operating point
.param target=1.8 load=0.1
.param period=500n inductance=1u r_loss=0.72 ramp_gain=5 ramp_valley=0.3
.param vc0={ramp_valley + (target + load*r_loss)/ramp_gain}
.param il0={load - 0.5*(vdd - target)*(target/vdd)*period/inductance}
.param vout0=target d2_0=0.8 c_out=20u iload_settle=load
.param vc0_r=vc0 il0_r=il0 vout0_r=vout0 d2_0_r=d2_0
.param step_last_r=0 vout_mean_r=vout0_r vc_last_r=0 gap_last_r=0

.include environment.spice
.include start.spice

.include reference.spice

* product and reference, each on its own board
xboard vin avin vss lx vout ref clk range board target={target} high=1 load_first={load} load_second={load} cout={c_out}
xdut vin avin vss lx vout ref clk range roundstep_buck
xboard_r vin_r avin_r vss_r lx_r vout_r ref_r clk_r range_r board target={target} high=1 load_first={load} load_second={load} cout={c_out}
+ vstart={vout0_r} istart={il0_r}
xref vin_r avin_r vss_r lx_r vout_r ref_r clk_r range_r roundstep_buck_reference

* held start of the reference, as start.spice gives the product's
.ic v(xboard_r.co_c)={vout0_r} v(ref_r)=0.6
+ v(xref.vc)={vc0_r} v(xref.xea.d2)={d2_0_r} v(xref.ramp)=0.31 v(xref.xramp.val)=0.31
+ v(xref.xps.hs_g0)={vdd} v(xref.xps.hs_g1)={vdd} v(xref.xps.hs_g2)={vdd} v(xref.xps.hs_g3)={vdd} v(xref.xps.hs_g4)={vdd}
+ v(xref.xps.xtc.qb)={vdd} v(xref.xps.xtc.reqb)={vdd} v(xref.xps.xtc.hs_onb)={vdd} v(xref.xps.xtc.ls_on)={vdd}
+ v(xref.xps.xtc.hs4_off)={vdd} v(xref.xps.xtc.hs_okb)=0 v(xref.xps.xtc.ls_okb)={vdd}

* analysis
* Both converters are searched in the same trials, so that they run at the same settled
* inductor current, which the measurement checks. The two converters cost about five times
* one converter a simulated microsecond, so the search stops once a held trial moves VC and
* the output by under 1 mV, which leaves the mean inductor current within a few mA of the
* load.
.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.include saves.spice
.save v(clk_r) v(vin_r) v(vss_r) v(lx_r) v(vout_r) v(xboard_r.co_c) i(v.xboard_r.vil)
+ i(v.xboard_r.viload) v(xboard_r.cin_c) i(v.xboard_r.vibat) i(v.xboard_r.viavin) v(xref.xps.xdecap.mid)
+ v(xref.vc) v(xref.fb) v(xref.ramp) v(xref.xea.d2)
+ v(xref.xps.hs_g0) v(xref.xps.hs_g1) v(xref.xps.hs_g2) v(xref.xps.hs_g3) v(xref.xps.hs_g4)
+ v(xref.xps.ls_g0) v(xref.xps.ls_g1) v(xref.xps.ls_g2) v(xref.xps.ls_g3) v(xref.xps.ls_g4)
.csparam vc_now_2={vc0_r} vout_now_2={vout0_r} vout_mean_2={vout_mean_r} step_last_2={step_last_r}
.csparam vc_last_2={vc_last_r} gap_last_2={gap_last_r}
.control
set units = ( 1 2 )
set real_trials = 0
.endc
.include settle.spice
.control
tran 100p 5u 0 $max_step
.endc

* measures
.control
set unit = 1
.endc
.include probes.spice
.control
wrdata bounce_product.txt clk vin vss hs0 hs1 hs2 hs3 hs4 ls0 ls1 ls2 ls3 ls4 il
set unit = 2
.endc
.include probes.spice
.control
wrdata bounce_reference.txt clk vin vss hs0 hs1 hs2 hs3 hs4 ls0 ls1 ls2 ls3 ls4 il
rusage cputime
.endc
.end
