* commutation: one switching period of the stage and of its single-tap reference, open loop,
* at 1.8 V and 100 mA: the common turn-off step's level against the peak inductor current,
* and the on-chip ground bounce of each turn-off edge, product beside reference

* operating point
.param target=1.8 load=0.1
.param period=500n inductance=1u
* duty from the winding and one switch with its bond wire in series; the valley comes about
* 45 ns into the period, after RST and the high side's turn-on delay, so the inductor starts
* that much above it
.param series_resistance=0.63
.param duty={(target + load*series_resistance)/vdd}
.param valley={load - (vdd - target)*duty*period/(2*inductance)}
.param valley_delay=45n
.param il0={valley + target*valley_delay/inductance}
.param vout0=target
.param ton={duty*period}

* RST and comparator drive: RST high for 30 ns at the start of each period; the comparator's
* output falls during RST and trips (rises) ton after the end of RST
.param edge=1n rst_high=29n cmp_fall=15n
.param rst_end={edge + rst_high + edge/2}
.param drive_resistance=50

.include environment.spice
.include reference.spice

* level probe: one segment's high-side switch, outside the circuit, with the source-gate
* voltage of segment 4 copied onto its gate g (by the deck's source egate) and 1 V across it.
* Segment 4 holds the step's level until its own tap, so five times the probe's current when
* tap 2 falls is what the five switches can carry in saturation at the level
.subckt level_probe g
vsrc s 0 {vdd}
vsense s s_m 0
xm d g s_m s_m sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1000 nf=50 ad=145 as=148 pd=2029 ps=2059 m=5
vdrain d 0 {vdd - 1}
.ends

* drive shared by both stages, each through its own resistor
vrst rst_s 0 pulse(0 {vdd} 0 {edge} {edge} {rst_high} {period})
vcmp cmp_s 0 pulse({vdd} 0 {cmp_fall} {edge} {edge} {rst_end + ton - cmp_fall - edge} {period})
rrst_p rst_s rst_p {drive_resistance}
rcmp_p cmp_s cmp_p {drive_resistance}
rrst_r rst_s rst_r {drive_resistance}
rcmp_r cmp_s cmp_r {drive_resistance}
crst_p rst_p 0 60f
ccmp_p cmp_p 0 60f
crst_r rst_r 0 60f
ccmp_r cmp_r 0 60f

* product and reference, each on its own board with its own bias block (environment.spice)
xboard vin avin vss lx vout ref clk range board target={target} high=1 load_first={load} load_second={load}
xbias avin vss ib_dly controller_bias
cdly ib_dly vss 60f
xps vin vss lx cmp_p rst_p ib_dly power_stage
egate probe_g 0 vol='vdd - (v(vin) - v(xps.hs_g4))'
xprobe probe_g level_probe

xboard_r vin_r avin_r vss_r lx_r vout_r ref_r clk_r range_r board target={target} high=1 load_first={load} load_second={load}
xbias_r avin_r vss_r ib_dly_r controller_bias
cdly_r ib_dly_r vss_r 60f
xps_r vin_r vss_r lx_r cmp_r rst_r ib_dly_r power_stage_reference
egate_r probe_g_r 0 vol='vdd - (v(vin_r) - v(xps_r.hs_g4))'
xprobe_r probe_g_r level_probe

* start with the low side on, the output charged and the inductor at its valley
.ic v(xboard.co_c)={vout0} v(xboard_r.co_c)={vout0}
+ v(xps.hs_g0)={vdd} v(xps.hs_g1)={vdd} v(xps.hs_g2)={vdd} v(xps.hs_g3)={vdd} v(xps.hs_g4)={vdd}
+ v(xps.xtc.qb)={vdd} v(xps.xtc.reqb)={vdd} v(xps.xtc.hs_onb)={vdd} v(xps.xtc.ls_on)={vdd}
+ v(xps.xtc.hs4_off)={vdd} v(xps.xtc.hs_okb)=0 v(xps.xtc.ls_okb)={vdd}
+ v(xps_r.hs_g0)={vdd} v(xps_r.hs_g1)={vdd} v(xps_r.hs_g2)={vdd} v(xps_r.hs_g3)={vdd} v(xps_r.hs_g4)={vdd}
+ v(xps_r.xtc.qb)={vdd} v(xps_r.xtc.reqb)={vdd} v(xps_r.xtc.hs_onb)={vdd} v(xps_r.xtc.ls_on)={vdd}
+ v(xps_r.xtc.hs4_off)={vdd} v(xps_r.xtc.hs_okb)=0 v(xps_r.xtc.ls_okb)={vdd}

* analysis: two periods, the second is measured
.save v(vin) v(vss) v(lx) i(v.xboard.vil) i(v.xprobe.vsense) v(xps.xtc.hs_on) v(xps.xtc.ls_on)
+ v(vin_r) v(vss_r) v(lx_r) i(v.xboard_r.vil) i(v.xprobe_r.vsense) v(xps_r.xtc.hs_on) v(xps_r.xtc.ls_on)
+ v(xps.hs_tap2) v(xps_r.hs_tap2) v(xps.hs_step) v(xps_r.hs_step)
+ v(xps.hs_g0) v(xps.hs_g1) v(xps.hs_g2) v(xps.hs_g3) v(xps.hs_g4)
+ v(xps.ls_g0) v(xps.ls_g1) v(xps.ls_g2) v(xps.ls_g3) v(xps.ls_g4)
+ v(xps_r.hs_g0) v(xps_r.hs_g4) v(xps_r.ls_g0) v(xps_r.ls_g4)
.csparam period={period}
.include solver.spice
.control
set num_threads=1
let run_end = 2*period
let max_step = 0.5n
tran 20p $&run_end 0 $&max_step

* vectors for measure/commutation.py, which reads the second period: the high side's turn-off
* starts where HS_ON falls (the line input, one cell before tap 0), the low side's where LS_ON
* falls; the probe's current is one segment's
set wr_singlescale
set wr_vecnames
let vss_p = v(vss)
let vss_r = v(vss_r)
let il_p = i(v.xboard.vil)
let il_r = i(v.xboard_r.vil)
let hs_on_p = v(xps.xtc.hs_on)
let hs_on_r = v(xps_r.xtc.hs_on)
let ls_on_p = v(xps.xtc.ls_on)
let ls_on_r = v(xps_r.xtc.ls_on)
let tap2_p = v(xps.hs_tap2)
let tap2_r = v(xps_r.hs_tap2)
let probe_p = i(v.xprobe.vsense)
let probe_r = i(v.xprobe_r.vsense)
wrdata commutation.txt vss_p vss_r il_p il_r hs_on_p hs_on_r ls_on_p ls_on_r tap2_p tap2_r probe_p probe_r v(lx) v(xps.hs_g0) v(xps.hs_g1) v(xps.hs_g2) v(xps.hs_g3) v(xps.hs_g4) v(xps.ls_g0) v(xps.ls_g4)
rusage cputime
.endc
.end
