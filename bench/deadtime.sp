* deadtime: switching stage at 1.8 V and 1.0 V, 100 mA

.param period=500n
.param inductance=1u
.param load=0.1
.param vout_high=1.8
.param vout_low=1.0
.param vout0={vout_high}
.param range_level=1
.param trim=0

* operating point of the range
* The duty estimate takes the winding and one switch with its bond wire in series. trim
* corrects the on-time for the delays from RST and the comparator to the switches.
.param series_resistance=0.63
.param duty={(vout0 + load*series_resistance)/vdd}
.param il0={load - (vdd - vout0)*duty*period/(2*inductance)}
.param ton={duty*period + trim}

* RST and comparator drive
.param edge=1n
.param rst_high=29n
.param rst_end={edge + rst_high + edge/2}
.param cmp_fall=15n
.param drive_resistance=50

* short-pulse pairs
* The cycle with the short pulse lasts short_period, and the cycle after it is made long
* enough to return the inductor current with at least min_off of low side. At 1.8 V and
* 2.7 V, a whole skipped period could not be returned within one period. Both ranges take
* the pair length of the 1.8 V range, so that their runs share one time axis.
.param short_period=150n
.param min_off=150n
.param duty_high={(vout_high + load*series_resistance)/vdd}
.param recovery_period={max(period, (duty_high*short_period + min_off)/(1 - duty_high))}
.param pair_period={short_period + recovery_period}
.param first_pair={2*period}
.param pairs=6
* On-time that a short cycle gains over its cut, per volt of output.
* The inductor current is still negative when the high side turns off, so the node stays
* high until the low side is back on. What a pair's recovery leaves of its drift is carried
* into the next pair, because a first run to find every recovery trip cost a third of the bench.
.param excess_per_volt=11n

.csparam period={period}
.csparam inductance={inductance}
.csparam vout_high={vout_high}
.csparam vout_low={vout_low}
.param pairs_end={first_pair + pairs*pair_period}
* Each run goes 10 ns past the last pair, so that the measurement finds the last pair's end
* inside the data (at exactly its end the valley measures found nothing in 14 of 16 runs).
.csparam sim_end={pairs_end + 10n}

.include environment.spice

* one cycle of RST and of the comparator trip, trip counted from the end of RST
.subckt cycle_drive rst_in rst_out cmp_in cmp_out start=0 trip=0
vrst rst_out rst_in pwl({start} 0 {start+edge} {vdd} {start+edge+rst_high} {vdd} {start+2*edge+rst_high} 0)
vcmp cmp_in cmp_out pwl({start+cmp_fall} 0 {start+cmp_fall+edge} {vdd}
+ {start+rst_end+trip-edge/2} {vdd} {start+rst_end+trip+edge/2} 0)
.ends

* short cycle cut at cut, then the cycle that returns its current
* The pair holds the on-time of pair_period at the normal duty, so the delays from RST and
* the comparator to the switches cancel and the recovery trips at about 2 ton - cut.
.subckt pair_drive rst_in rst_out cmp_in cmp_out start=0 cut=0
xshort rst_in rst_mid cmp_in cmp_mid cycle_drive start={start} trip={cut}
xback rst_mid rst_out cmp_mid cmp_out cycle_drive start={start+short_period}
+ trip={2*ton - cut + duty*(pair_period - 2*period) - excess_per_volt*vout0}
.ends

* supplies, and the bias block with the controller's bias loads (environment.spice)
xboard vin avin vss lx vout ref clk range board target={vout0} high={range_level}
+ load_first={load} load_second={load}
xbias avin vss ib_dly controller_bias

* stimulus: two normal cycles, then the pairs
vcmp_idle cmp0 0 {vdd}
xc0 0 rst1 cmp0 cmp1 cycle_drive start=0 trip={ton}
xc1 rst1 rst2 cmp1 cmp2 cycle_drive start={period} trip={ton}
* The 10 ns pair ends before the first high-side tap (about 21 ns after RST) and tries an
* aborted cycle; the pairs cut from 20 to 28 ns end just after the high side's start. Pairs cut
* at 0 and 3 ns, which ended before it as well, were dropped to shorten the runs.
xp0 rst2 rst3 cmp2 cmp3 pair_drive start={first_pair} cut=10n
xp1 rst3 rst4 cmp3 cmp4 pair_drive start={first_pair + pair_period} cut=20n
xp2 rst4 rst5 cmp4 cmp5 pair_drive start={first_pair + 2*pair_period} cut=22n
xp3 rst5 rst6 cmp5 cmp6 pair_drive start={first_pair + 3*pair_period} cut=24n
xp4 rst6 rst7 cmp6 cmp7 pair_drive start={first_pair + 4*pair_period} cut=26n
xp5 rst7 rst8 cmp7 cmp8 pair_drive start={first_pair + 5*pair_period} cut=28n
rrst rst8 rst {drive_resistance}
rcmp cmp8 cmp {drive_resistance}

* switching stage
xps vin vss lx cmp rst ib_dly power_stage

* analysis
* The operating point is solved with the output charged and the low side on.
.ic v(xboard.co_c)={vout0}
+ v(xps.hs_g0)={vdd} v(xps.hs_g1)={vdd} v(xps.hs_g2)={vdd} v(xps.hs_g3)={vdd} v(xps.hs_g4)={vdd}
+ v(xps.xtc.qb)={vdd} v(xps.xtc.reqb)={vdd} v(xps.xtc.hs_onb)={vdd} v(xps.xtc.ls_on)={vdd}
+ v(xps.xtc.hs4_off)={vdd} v(xps.xtc.hs_okb)=0 v(xps.xtc.ls_okb)={vdd}

.save v(vin) v(vss) i(v.xboard.vil)
+ v(xps.hs_g0) v(xps.hs_g1) v(xps.hs_g2) v(xps.hs_g3) v(xps.hs_g4)
+ v(xps.ls_g0) v(xps.ls_g1) v(xps.ls_g2) v(xps.ls_g3) v(xps.ls_g4)

.include solver_power.spice
.control
set wr_singlescale
set wr_vecnames
let print_step = 50p
let max_step = 1n

* 1.8 V: trim the on-time from the valley drift of the first cycle
* The valley is taken at two RST edges, where the low side is on and the current falls
* linearly. A volt-second error moves it by 1/L.
tran $&print_step $&period 0 $&max_step
meas tran valley_start find i(v.xboard.vil) at=0
meas tran valley_end find i(v.xboard.vil) at=$&period
meas tran vin_mean avg v(vin) from=0 to=$&period
let trim_found = -(valley_end - valley_start)*inductance/vin_mean
echo deadtime: 1.8 V on-time trim $&trim_found s
alterparam trim = $&trim_found
reset

* run, and resample on the print step so that both ranges share one time axis
tran $&print_step $&sim_end 0 $&max_step
linearize v(vin) v(vss) i(v.xboard.vil) v(xps.hs_g0) v(xps.hs_g1) v(xps.hs_g2) v(xps.hs_g3) v(xps.hs_g4)
+ v(xps.ls_g0) v(xps.ls_g1) v(xps.ls_g2) v(xps.ls_g3) v(xps.ls_g4)
set plot_high = $curplot

* 1.0 V: trim the on-time and run the same pairs
alterparam vout0 = $&vout_low
alterparam range_level = 0
alterparam trim = 0
reset
tran $&print_step $&period 0 $&max_step
meas tran valley_start find i(v.xboard.vil) at=0
meas tran valley_end find i(v.xboard.vil) at=$&period
meas tran vin_mean avg v(vin) from=0 to=$&period
let trim_found = -(valley_end - valley_start)*inductance/vin_mean
echo deadtime: 1.0 V on-time trim $&trim_found s
alterparam trim = $&trim_found
reset
tran $&print_step $&sim_end 0 $&max_step
linearize v(vin) v(vss) i(v.xboard.vil) v(xps.hs_g0) v(xps.hs_g1) v(xps.hs_g2) v(xps.hs_g3) v(xps.hs_g4)
+ v(xps.ls_g0) v(xps.ls_g1) v(xps.ls_g2) v(xps.ls_g3) v(xps.ls_g4)
set plot_low = $curplot
.endc

* measures
.control
setplot $plot_low
let vin_1v0 = v(vin)
let vss_1v0 = v(vss)
let hs0_1v0 = v(xps.hs_g0)
let hs1_1v0 = v(xps.hs_g1)
let hs2_1v0 = v(xps.hs_g2)
let hs3_1v0 = v(xps.hs_g3)
let hs4_1v0 = v(xps.hs_g4)
let ls0_1v0 = v(xps.ls_g0)
let ls1_1v0 = v(xps.ls_g1)
let ls2_1v0 = v(xps.ls_g2)
let ls3_1v0 = v(xps.ls_g3)
let ls4_1v0 = v(xps.ls_g4)
let il_1v0 = i(v.xboard.vil)

setplot $plot_high
let vin_1v8 = v(vin)
let vss_1v8 = v(vss)
let hs0_1v8 = v(xps.hs_g0)
let hs1_1v8 = v(xps.hs_g1)
let hs2_1v8 = v(xps.hs_g2)
let hs3_1v8 = v(xps.hs_g3)
let hs4_1v8 = v(xps.hs_g4)
let ls0_1v8 = v(xps.ls_g0)
let ls1_1v8 = v(xps.ls_g1)
let ls2_1v8 = v(xps.ls_g2)
let ls3_1v8 = v(xps.ls_g3)
let ls4_1v8 = v(xps.ls_g4)
let il_1v8 = i(v.xboard.vil)

* copy the 1.0 V vectors beside them and write both
let vin_1v0 = {$plot_low}.vin_1v0
let vss_1v0 = {$plot_low}.vss_1v0
let hs0_1v0 = {$plot_low}.hs0_1v0
let hs1_1v0 = {$plot_low}.hs1_1v0
let hs2_1v0 = {$plot_low}.hs2_1v0
let hs3_1v0 = {$plot_low}.hs3_1v0
let hs4_1v0 = {$plot_low}.hs4_1v0
let ls0_1v0 = {$plot_low}.ls0_1v0
let ls1_1v0 = {$plot_low}.ls1_1v0
let ls2_1v0 = {$plot_low}.ls2_1v0
let ls3_1v0 = {$plot_low}.ls3_1v0
let ls4_1v0 = {$plot_low}.ls4_1v0
let il_1v0 = {$plot_low}.il_1v0
wrdata deadtime.txt vin_1v8 vss_1v8 hs0_1v8 hs1_1v8 hs2_1v8 hs3_1v8 hs4_1v8
+ ls0_1v8 ls1_1v8 ls2_1v8 ls3_1v8 ls4_1v8 il_1v8
+ vin_1v0 vss_1v0 hs0_1v0 hs1_1v0 hs2_1v0 hs3_1v0 hs4_1v0
+ ls0_1v0 ls1_1v0 ls2_1v0 ls3_1v0 ls4_1v0 il_1v0
.endc
.end
