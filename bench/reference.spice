* single-tap reference: the same stage and top level with predrivers 0 to 4 of each side
* fed from tap 0, the same decap and wire loads, for the bounce and commutation benches

* reference stage: predrivers 0 to 4 of each side all fed from tap 0
.subckt power_stage_reference VIN VSS LX CMP RST IB
xtc VIN VSS CMP RST IB HS_TAP0 HS_TAP1 HS_TAP2 HS_TAP3 HS_TAP4 LS_TAP0 LS_TAP1 LS_TAP2 LS_TAP3 LS_TAP4 HS_G4 LS_G4 HS_STEP timing_core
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
xseg0 VIN VSS LX HS_PU0 HS_PD0 LS_PU0 LS_PD0 HS_G0 LS_G0 HS_PD0 LS_PU0 HS_STEP NBS power_segment
xseg1 VIN VSS LX HS_PU1 HS_PD1 LS_PU1 LS_PD1 HS_G1 LS_G1 HS_PD0 LS_PU0 HS_STEP NBS power_segment
xseg2 VIN VSS LX HS_PU2 HS_PD2 LS_PU2 LS_PD2 HS_G2 LS_G2 HS_PD0 LS_PU0 HS_STEP NBS power_segment
xseg3 VIN VSS LX HS_PU3 HS_PD3 LS_PU3 LS_PD3 HS_G3 LS_G3 HS_PD0 LS_PU0 HS_STEP NBS power_segment
xseg4 VIN VSS LX HS_PU4 HS_PD4 LS_PU4 LS_PD4 HS_G4 LS_G4 HS_PD0 LS_PU0 HS_STEP NBS power_segment
xdecap VIN VSS decap
xstep VIN VSS IB NBS step_bias

* estimated wire loads: the hold lines, the step line and its bias as in the product, and tap 0's line run on to the
* four other predrivers, each as long as one tap line of the product
chold_hs HS_PD0 VSS 200f
chold_ls LS_PU0 VSS 200f
cstep HS_STEP VSS 200f
cnbs NBS VSS 200f
ctap_hs HS_TAP0 VSS 600f
ctap_ls LS_TAP0 VSS 600f

* estimated wire loads as in the product: each tap line to its predriver, and the sense lines from
* segment 4's gates back to the timing core; taps 1 to 4 drive no predriver here but keep their
* lines, so the timing core sees the product's loads
ctap_hs0 HS_TAP0 VSS 150f
ctap_hs1 HS_TAP1 VSS 150f
ctap_hs2 HS_TAP2 VSS 150f
ctap_hs3 HS_TAP3 VSS 150f
ctap_hs4 HS_TAP4 VSS 150f
ctap_ls0 LS_TAP0 VSS 150f
ctap_ls1 LS_TAP1 VSS 150f
ctap_ls2 LS_TAP2 VSS 150f
ctap_ls3 LS_TAP3 VSS 150f
ctap_ls4 LS_TAP4 VSS 150f
csense_hs HS_G4 VSS 100f
csense_ls LS_G4 VSS 100f

* estimated wire loads: each predriver's outputs run to its segment's final drivers
chs_pu0 HS_PU0 VSS 40f
chs_pd0 HS_PD0 VSS 40f
chs_pu1 HS_PU1 VSS 40f
chs_pd1 HS_PD1 VSS 40f
chs_pu2 HS_PU2 VSS 40f
chs_pd2 HS_PD2 VSS 40f
chs_pu3 HS_PU3 VSS 40f
chs_pd3 HS_PD3 VSS 40f
chs_pu4 HS_PU4 VSS 40f
chs_pd4 HS_PD4 VSS 40f
cls_pu0 LS_PU0 VSS 40f
cls_pd0 LS_PD0 VSS 40f
cls_pu1 LS_PU1 VSS 40f
cls_pd1 LS_PD1 VSS 40f
cls_pu2 LS_PU2 VSS 40f
cls_pd2 LS_PD2 VSS 40f
cls_pu3 LS_PU3 VSS 40f
cls_pd3 LS_PD3 VSS 40f
cls_pu4 LS_PU4 VSS 40f
cls_pd4 LS_PD4 VSS 40f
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
