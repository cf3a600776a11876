* loadstep_1v0: 10 to 100 mA step, 1.0 V range

* operating point
.param target=1.0 load=0.01
.param period=500n inductance=1u r_loss=0.72 ramp_gain=5 ramp_valley=0.3
.param vc0={ramp_valley + (target + load*r_loss)/ramp_gain}
.param il0={load - 0.5*(vdd - target)*(target/vdd)*period/inductance}
.param vout0=target d2_0=0.8 c_out=20u iload_settle=load
.param step_load=0.1 step_at=4u

* board, converter and start
.include environment.spice
.include start.spice
xboard vin avin vss lx vout ref clk range board target={target} high=0 load_first={load} load_second={step_load} step_at={step_at} cout={c_out}
xdut vin avin vss lx vout ref clk range roundstep_buck

* analysis
.include solver_power.spice
.include saves.spice
* The window ends 12 us after the step: in the .ci/run on commit ddb6339 the output's lowest
* point came 4.5 to 7.5 us after the step at every corner of both ranges, and its 2 us means were
* rising again by 10 us after it.
* drift read as measure/loadstep.py reads it, from the two halves of the 2 us before the step
.control
set window = 16u
set drift_halves = ( 2u 3u 4u )
.endc
* stored start of the search, written by bench/starts.py
.include starts/loadstep_1v0.spice
.include settle.spice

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
