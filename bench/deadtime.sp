* deadtime: switching stage with bias, package, decap and inductor

.include ../netlist/roundstep_buck.spice

* battery, input capacitor and bond wires
vbat bat 0 {vdd}
rbat bat pin_vin 0.1
rcin pin_vin cin_esr 5m
lcin cin_esr cin_esl 0.5n
ccin cin_esl 0 10u
lvin pin_vin vin_w 1n
rvin vin_w vin 0.63m
lavin pin_vin avin_w 1n
ravin avin_w avin 0.63m
lgnd vss gnd_w 1n
rgnd gnd_w 0 0.63m

* bias block, as in the product
xbias avin vss ib_ea ib_cmp ib_ramp ib_dly bias
xdecap_avin avin vss decap
vea avin ib_ea 0
vcmp avin ib_cmp 0
vramp avin ib_ramp 0

* switching stage
xps vin vss lx cmp rst ib_dly power_stage

* inductor, output capacitor and load
l1 lx lx_r 1u
rl lx_r hold 0.419
* Only at the operating point: sets the inductor's valley current while the low side (about
* 0.21 ohm with its bond wire) is on, then steps to zero in 10 ps, which moves the inductor
* current by under 20 uA.
vhold vout hold pwl(0 {1.0 + 0.63*il0} 10p 0)
rco vout co_esr 5m
lco co_esr co_esl 0.5n
cout co_esl 0 20u
iload vout 0 0.5

* reset and comparator drive: normal cycles, then pulses of 0, 3 and 10 ns
* Each short pulse is followed by a cycle of twice the normal on-time, which
* gives back the inductor current that the short cycle lost. The run is at
* 1.0 V and 0.5 A so that the current stays within -0.3 to +0.8 A.
.param period=500n vx={1.0 + 0.5*0.45} ton={period*vx/vdd} trec={2*ton}
.param il0={0.5 - 0.5*(vdd-vx)*(vx/vdd)*period/1u}
vrst rst_s 0 pulse(0 {vdd} 0 1n 1n 29n {period})
rrst rst_s rst 50
vcmp_s cmp_s 0 pwl(0 {vdd} 15n {vdd} 16n 0
+ {30n+ton} 0 {31n+ton} {vdd} {period+15n} {vdd} {period+16n} 0
+ {period+30n+ton} 0 {period+31n+ton} {vdd} {2*period+15n} {vdd} {2*period+16n} 0
+ {2*period+29n} 0 {2*period+30n} {vdd} {3*period+15n} {vdd} {3*period+16n} 0
+ {3*period+30n+trec} 0 {3*period+31n+trec} {vdd} {4*period+15n} {vdd} {4*period+16n} 0
+ {4*period+32n} 0 {4*period+33n} {vdd} {5*period+15n} {vdd} {5*period+16n} 0
+ {5*period+30n+trec} 0 {5*period+31n+trec} {vdd} {6*period+15n} {vdd} {6*period+16n} 0
+ {6*period+39n} 0 {6*period+40n} {vdd} {7*period+15n} {vdd} {7*period+16n} 0
+ {7*period+30n+trec} 0 {7*period+31n+trec} {vdd})
rcmp cmp_s cmp 50

* steady start: the operating point is solved with these nodes held, low side on
.ic v(co_esl)=1.0
+ v(xps.hs_g0)={vdd} v(xps.hs_g1)={vdd} v(xps.hs_g2)={vdd} v(xps.hs_g3)={vdd} v(xps.hs_g4)={vdd}
+ v(xps.xtc.qb)={vdd} v(xps.xtc.reqb)={vdd} v(xps.xtc.hs_onb)={vdd} v(xps.xtc.ls_on)={vdd}
+ v(xps.xtc.hs4_off)={vdd} v(xps.xtc.hs_okb)=0 v(xps.xtc.ls_okb)={vdd}

.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
tran 100p 4u 0 1n
let vin = v(vin)
let vss = v(vss)
let hs0 = v(xps.hs_g0)
let hs1 = v(xps.hs_g1)
let hs2 = v(xps.hs_g2)
let hs3 = v(xps.hs_g3)
let hs4 = v(xps.hs_g4)
let ls0 = v(xps.ls_g0)
let ls1 = v(xps.ls_g1)
let ls2 = v(xps.ls_g2)
let ls3 = v(xps.ls_g3)
let ls4 = v(xps.ls_g4)
let lxv = v(lx)
let ilv = i(l1)
wrdata deadtime.txt vin vss hs0 hs1 hs2 hs3 hs4 ls0 ls1 ls2 ls3 ls4 lxv ilv
rusage cputime
.endc
.end
