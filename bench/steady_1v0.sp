* steady_1v0: converter at 1.0 V and 100 mA

.param vc0={0.3 + (1.0 + 0.1*0.72)/5}
.param il0={0.1 - 0.25*(vdd-1.0)*1.0/vdd}
.param vout0=1.0
.param d2_0=0.8
.include environment.spice
.include start.spice

xboard vin avin vss lx vout ref clk range board target=1.0 high=0 load_first=0.1 load_second=0.1
xdut vin avin vss lx vout ref clk range roundstep_buck

.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
* First run: the loop finds the state that this corner and sample need; the second
* run restarts from VC, the output and the inductor current at a CLK edge, so the
* slow tail of the Type-3 network stays small in the window.
tran 100p 4u 0 1n
meas tran vc_found find v(xdut.vc) at=4u
meas tran vout_found find v(xboard.co_c) at=4u
meas tran il_found find i(v.xboard.vil) at=4u
meas tran d2_found find v(xdut.xea.d2) at=4u
alterparam vc0 = $&vc_found
alterparam vout0 = $&vout_found
alterparam il0 = $&il_found
alterparam d2_0 = $&d2_found
reset
tran 100p 9u 0 1n
.endc
.include probes.spice
.control
wrdata steady.txt clk vin vss hs0 hs1 hs2 hs3 hs4 ls0 ls1 ls2 ls3 ls4 vout iload vcin ibat vdecap il iavin vc
.endc
.end
