* loop_1v0: loop gain from five tones between the output and VSENSE, 1.0 V range

.param vc0={0.3 + (1.0 + 0.1*0.72)/5}
.param il0={0.1 - 0.25*(vdd-1.0)*1.0/vdd}
.param vout0=1.0
.param d2_0=0.8
.include environment.spice
.include start.spice

xboard vin avin vss lx vout ref clk range board target=1.0 high=0 load_first=0.1 load_second=0.1
xdut vin avin vss lx vsense ref clk range roundstep_buck

* tones on a 40 kHz grid, no second-order product on a tone
vtone1 tone1 vout sin(0 2m 40k)
vtone2 tone2 tone1 sin(0 2m 120k)
vtone3 tone3 tone2 sin(0 2m 200k)
vtone4 tone4 tone3 sin(0 2m 360k)
vtone5 vsense tone4 sin(0 2m 520k)

.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vsense) v(xdut.vc) v(xboard.co_c) i(v.xboard.vil) v(xdut.xea.d2)
.endc
.include settle.spice
.control
tran 100p 26.05u 0 1n
let vout = v(vout)
let vsense = v(vsense)
wrdata loop.txt vout vsense
.endc
.end
