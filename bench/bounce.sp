* bounce: converter and its single-tap reference, 1.8 V and 100 mA

.param vc0={0.3 + (1.8 + 0.1*0.72)/5}
.param il0={0.1 - 0.25*(vdd-1.8)*1.8/vdd}
.param vout0=1.8
.include environment.spice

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
.ends

* product and reference, each on its own board
xboard vin avin vss lx vout ref clk range board target=1.8 high=1 load_first=0.1 load_second=0.1
xdut vin avin vss lx vout ref clk range roundstep_buck
xboard_r vin_r avin_r vss_r lx_r vout_r ref_r clk_r range_r board target=1.8 high=1 load_first=0.1 load_second=0.1
xref vin_r avin_r vss_r lx_r vout_r ref_r clk_r range_r roundstep_buck_reference

* steady start of both: output capacitor, VC, ramp and the latches with the low side on
.ic v(xboard.co_c)=1.8 v(xdut.vc)={vc0} v(xdut.ramp)=0.31 v(xdut.xramp.val)=0.31
+ v(xdut.xps.xtc.qb)={vdd} v(xdut.xps.xtc.reqb)={vdd} v(xdut.xps.xtc.hs_onb)={vdd} v(xdut.xps.xtc.ls_on)={vdd}
+ v(xdut.xps.xtc.hs4_off)={vdd} v(xdut.xps.xtc.hs_okb)=0 v(xdut.xps.xtc.ls_okb)={vdd}
.ic v(xboard_r.co_c)=1.8 v(xref.vc)={vc0} v(xref.ramp)=0.31 v(xref.xramp.val)=0.31
+ v(xref.xps.xtc.qb)={vdd} v(xref.xps.xtc.reqb)={vdd} v(xref.xps.xtc.hs_onb)={vdd} v(xref.xps.xtc.ls_on)={vdd}
+ v(xref.xps.xtc.hs4_off)={vdd} v(xref.xps.xtc.hs_okb)=0 v(xref.xps.xtc.ls_okb)={vdd}

.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
tran 100p 5.5u 0 1n
let clk = v(clk)
let vin = v(vin)
let vss = v(vss)
let hs0 = v(xdut.xps.hs_g0)
let hs1 = v(xdut.xps.hs_g1)
let hs2 = v(xdut.xps.hs_g2)
let hs3 = v(xdut.xps.hs_g3)
let hs4 = v(xdut.xps.hs_g4)
let ls0 = v(xdut.xps.ls_g0)
let ls1 = v(xdut.xps.ls_g1)
let ls2 = v(xdut.xps.ls_g2)
let ls3 = v(xdut.xps.ls_g3)
let ls4 = v(xdut.xps.ls_g4)
wrdata bounce_product.txt clk vin vss hs0 hs1 hs2 hs3 hs4 ls0 ls1 ls2 ls3 ls4
let clk = v(clk_r)
let vin = v(vin_r)
let vss = v(vss_r)
let hs0 = v(xref.xps.hs_g0)
let hs1 = v(xref.xps.hs_g1)
let hs2 = v(xref.xps.hs_g2)
let hs3 = v(xref.xps.hs_g3)
let hs4 = v(xref.xps.hs_g4)
let ls0 = v(xref.xps.ls_g0)
let ls1 = v(xref.xps.ls_g1)
let ls2 = v(xref.xps.ls_g2)
let ls3 = v(xref.xps.ls_g3)
let ls4 = v(xref.xps.ls_g4)
wrdata bounce_reference.txt clk vin vss hs0 hs1 hs2 hs3 hs4 ls0 ls1 ls2 ls3 ls4
.endc
.end
