* steady_1v8: converter at 1.8 V and 100 mA

* operating point
.param target=1.8 load=0.1
.param period=500n inductance=1u r_loss=0.72 ramp_gain=5 ramp_valley=0.3
.param vc0={ramp_valley + (target + load*r_loss)/ramp_gain}
.param il0={load - 0.5*(vdd - target)*(target/vdd)*period/inductance}
.param vout0=target d2_0=0.8 c_out=20u iload_settle=load

* board, converter and start
.include environment.spice
.include start.spice
xboard vin avin vss lx vout ref clk range board target={target} high=1 load_first={load} load_second={load} cout={c_out}
xdut vin avin vss lx vout ref clk range roundstep_buck

* analysis
.include solver_power.spice
.include saves.spice
* window of 7 us run on from the kept trial, its drift read between the CLK edges that
* measure/efficiency.py reads
.control
set window = 7u
set drift_edges = ( 2.0005u 6.5005u )
.endc
* stored start of the search, written by bench/starts.py
.include starts/steady_1v8.spice
.include settle.spice

* measures
.include probes.spice
.control
wrdata steady.txt clk vin vss hs0 hs1 hs2 hs3 hs4 ls0 ls1 ls2 ls3 ls4 vout iload vcin ibat vdecap il iavin vc
rusage cputime
.endc
.end
