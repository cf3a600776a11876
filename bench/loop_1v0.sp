* loop_1v0: loop gain from five tones between the output and VSENSE, 1.0 V range

.param vc0={0.3 + (1.0 + 0.1*0.72)/5}
.param il0={0.1 - 0.25*(vdd-1.0)*1.0/vdd}
.param vout0=1.0
.param d2_0=0.8
.param c1_0=0.6 c3_0=1.0
.include environment.spice
.include start.spice
.ic v(xdut.xcomp.lc1)={c1_0} v(xdut.xcomp.lr3)={c3_0}

xboard vin avin vss lx vout ref clk range board target=1.0 high=0 load_first=0.1 load_second=0.1
xdut vin avin vss lx vsense ref clk range roundstep_buck

* tones on a 40 kHz grid, no second-order product on a tone
vtone1 tone1 vout sin(0 2m 40k)
vtone2 tone2 tone1 sin(0 2m 120k)
vtone3 tone3 tone2 sin(0 2m 200k)
vtone4 tone4 tone3 sin(0 2m 360k)
vtone5 vsense tone4 sin(0 2m 520k)

.csparam vdd={vdd}
.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vsense) v(xdut.vc) v(xboard.co_c) i(v.xboard.vil) v(xdut.xea.d2) v(xdut.ramp) v(xdut.xcomp.lc1) v(xdut.xcomp.lr3)
* First run: read the ramp's slope in the third cycle and set VC where the ramp meets
* the on-time that the output needs (0.65 ohm of loss and 65 ns from the CLK edge to the
* first sample, fitted at tt).
tran 100p 1.5u 0 1n
meas tran ramp_early find v(xdut.ramp) at=1.1u
meas tran ramp_late find v(xdut.ramp) at=1.4u
let vc_ramp = ramp_early + (ramp_late - ramp_early)/300e-9 * (500e-9*(1.0 + 0.1*0.65)/vdd - 65e-9)
alterparam vc0 = $&vc_ramp
reset

* Second run: the loop finds the state that this corner and sample need; the measured
* run restarts from VC, the network's capacitor nodes, the output and the inductor
* current at a CLK edge, so the slow tail of the Type-3 network stays small in the window.
tran 100p 4u 0 1n
meas tran vc_found find v(xdut.vc) at=4u
meas tran vout_found find v(xboard.co_c) at=4u
meas tran il_found find i(v.xboard.vil) at=4u
meas tran d2_found find v(xdut.xea.d2) at=4u
meas tran c1_found find v(xdut.xcomp.lc1) at=4u
meas tran c3_found find v(xdut.xcomp.lr3) at=4u
alterparam vc0 = $&vc_found
alterparam vout0 = $&vout_found
alterparam il0 = $&il_found
alterparam d2_0 = $&d2_found
alterparam c1_0 = $&c1_found
alterparam c3_0 = $&c3_found
reset
tran 100p 26.05u 0 1n
let vout = v(vout)
let vsense = v(vsense)
wrdata loop.txt vout vsense
.endc
.end
