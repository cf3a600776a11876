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

* reference stage: predrivers 0 to 4 of each side all fed from tap 0
.subckt power_stage_reference VIN VSS LX CMP RST IB
xtc VIN VSS CMP RST IB HS_TAP0 HS_TAP1 HS_TAP2 HS_TAP3 HS_TAP4 LS_TAP0 LS_TAP1 LS_TAP2 LS_TAP3 LS_TAP4 HS_G4 LS_G4 timing_core
xph0 VIN VSS HS_TAP0 HS_PU0 HS_PD0 predriver
xph1 VIN VSS HS_TAP0 HS_PU1 HS_PD1 predriver
xph2 VIN VSS HS_TAP0 HS_PU2 HS_PD2 predriver
xph3 VIN VSS HS_TAP0 HS_PU3 HS_PD3 predriver
xph4 VIN VSS HS_TAP0 HS_PU4 HS_PD4 predriver
xpl0 VIN VSS LS_TAP0 LS_PU0 LS_PD0 predriver
xpl1 VIN VSS LS_TAP0 LS_PU1 LS_PD1 predriver
xpl2 VIN VSS LS_TAP0 LS_PU2 LS_PD2 predriver
xpl3 VIN VSS LS_TAP0 LS_PU3 LS_PD3 predriver
xpl4 VIN VSS LS_TAP0 LS_PU4 LS_PD4 predriver
xseg0 VIN VSS LX HS_PU0 HS_PD0 LS_PU0 LS_PD0 HS_G0 LS_G0 HS_PD0 LS_PU0 power_segment
xseg1 VIN VSS LX HS_PU1 HS_PD1 LS_PU1 LS_PD1 HS_G1 LS_G1 HS_PD0 LS_PU0 power_segment
xseg2 VIN VSS LX HS_PU2 HS_PD2 LS_PU2 LS_PD2 HS_G2 LS_G2 HS_PD0 LS_PU0 power_segment
xseg3 VIN VSS LX HS_PU3 HS_PD3 LS_PU3 LS_PD3 HS_G3 LS_G3 HS_PD0 LS_PU0 power_segment
xseg4 VIN VSS LX HS_PU4 HS_PD4 LS_PU4 LS_PD4 HS_G4 LS_G4 HS_PD0 LS_PU0 power_segment
xdecap VIN VSS decap

* estimated wire loads: the hold lines as in the product, and tap 0's line run on to the
* four other predrivers, each as long as one tap line of the product
chold_hs HS_PD0 VSS 200f
chold_ls LS_PU0 VSS 200f
ctap_hs HS_TAP0 VSS 600f
ctap_ls LS_TAP0 VSS 600f
.ends

* the same top level around the reference stage
.subckt roundstep_buck_reference VIN AVIN VSS LX VSENSE REF CLK RANGE
xbias AVIN VSS IB_EA IB_CMP IB_RAMP IB_DLY bias
xdecap_avin AVIN VSS decap
xea AVIN VSS REF FB VC IB_EA error_amp
xcomp AVIN VSS VSENSE FB VC RANGE compensator
xramp AVIN VSS CLK RAMP RST IB_RAMP ramp
xcmp AVIN VSS RAMP VC CMP IB_CMP comparator
xps VIN VSS LX CMP RST IB_DLY power_stage_reference

* estimated wire loads as in the product
ccmp CMP VSS 60f
crst RST VSS 60f
cdly IB_DLY VSS 60f
cvc VC VSS 30f
cramp RAMP VSS 30f
.ends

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
