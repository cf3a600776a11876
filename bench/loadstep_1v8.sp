* loadstep_1v8: 10 to 100 mA step, 1.8 V range

* operating point
.param target=1.8 load=0.01
.param period=500n inductance=1u r_loss=0.72 ramp_gain=5 ramp_valley=0.3
.param vc0={ramp_valley + (target + load*r_loss)/ramp_gain}
.param il0={load - 0.5*(vdd - target)*(target/vdd)*period/inductance}
.param vout0=target d2_0=0.8 c_out=20u iload_settle=load
.param step_load=0.1 step_at=4u

* board, converter and start
.include environment.spice
.include start.spice
xboard vin avin vss lx vout ref clk range board target={target} high=1 load_first={load} load_second={step_load} step_at={step_at} cout={c_out}
xdut vin avin vss lx vout ref clk range roundstep_buck

* analysis
.options method=gear reltol=1e-3 abstol=1e-9 vntol=1e-5
.include saves.spice
.include settle.spice
.control
tran 100p 24u 0 $max_step
.endc

* measures
.control
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let iload = i(v.xboard.viload)
wrdata loadstep.txt vout iload
rusage cputime
.endc
.end
