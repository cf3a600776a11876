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
.endc
.include settle.spice
.control
tran 100p 9u 0 1n
.endc
.include probes.spice
.control
wrdata steady.txt clk vin vss hs0 hs1 hs2 hs3 hs4 ls0 ls1 ls2 ls3 ls4 vout iload vcin ibat vdecap il iavin vc
.endc
.end
