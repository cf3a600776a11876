* loadstep_1v8: 10 to 100 mA step at 3 us, 1.8 V range

.param vc0={0.3 + (1.8 + 0.01*0.72)/5}
.param il0={0.01 - 0.25*(vdd-1.8)*1.8/vdd}
.param vout0=1.8
.param d2_0=0.8
.include environment.spice
.include start.spice

xboard vin avin vss lx vout ref clk range board target=1.8 high=1 load_first=0.01 load_second=0.1 step_at=3u
xdut vin avin vss lx vout ref clk range roundstep_buck

.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
save v(vout) i(v.xboard.viload) v(xdut.vc) v(xboard.co_c) i(v.xboard.vil) v(xdut.xea.d2)
.endc
.include settle.spice
.control
tran 100p 23u 0 1n
let vout = v(vout)
let iload = i(v.xboard.viload)
wrdata loadstep.txt vout iload
.endc
.end
