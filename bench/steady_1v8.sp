* steady_1v8: converter at 1.8 V and 100 mA

.param vc0={0.3 + (1.8 + 0.1*0.72)/5}
.param il0={0.1 - 0.25*(vdd-1.8)*1.8/vdd}
.include environment.spice
.include start_1v8.spice

xboard vin avin vss lx vout ref clk range board target=1.8 high=1 load_first=0.1 load_second=0.1
xdut vin avin vss lx vout ref clk range roundstep_buck

.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
* First run: the fast loop finds the VC that this corner and sample need; the
* second run starts from it, so the slow integrator tail is small in the window.
tran 100p 3u 0 1n
meas tran vc_found avg v(xdut.vc) from=1.5u to=3u
alterparam vc0 = $&vc_found
reset
tran 100p 8u 0 1n
.endc
.include probes.spice
.control
wrdata steady.txt clk vin vss hs0 hs1 hs2 hs3 hs4 ls0 ls1 ls2 ls3 ls4 vout iload vcin ibat vdecap il iavin vc
.endc
.end
