* loop_1v8: loop gain from five tones between the output and VSENSE, 1.8 V range

* operating point
.param target=1.8 load=0.1
.param period=500n inductance=1u r_loss=0.72 ramp_gain=5 ramp_valley=0.3
.param vc0={ramp_valley + (target + load*r_loss)/ramp_gain}
.param il0={load - 0.5*(vdd - target)*(target/vdd)*period/inductance}
.param vout0=target d2_0=0.8 c_out=20u iload_settle=load
.param tone=0

* board, converter and start
.include environment.spice
.include start.spice
xboard vin avin vss lx vout ref clk range board target={target} high=1 load_first={load} load_second={load} cout={c_out}
xdut vin avin vss lx vsense ref clk range roundstep_buck

* tones on a 20 kHz grid, no second-order product on a tone
* The window is 100 periods (50 us), one period of the lowest tone. The crossover falls to about
* 40 kHz at ff_hot, where a grid from 40 kHz read the lowest tone at 0.98 or 1.13 from one run
* to the next and bracketed 0 dB in two runs of four (doc/failure_loop_tones.rst).
vtone1 tone1 vout sin(0 {tone} 20k)
vtone2 tone2 tone1 sin(0 {tone} 60k)
vtone3 tone3 tone2 sin(0 {tone} 100k)
vtone4 tone4 tone3 sin(0 {tone} 180k)
vtone5 vsense tone4 sin(0 {tone} 260k)

* analysis
* The search runs without the tones, and they start with the measured run at 0.5 mV each,
* which keeps the output's drift from their start transient under the settling rule. The
* measured run takes chgtol at 1e-12 and a 1 ns step limit: on a 7 us window of steady_1v8 at tt
* each alone took 88 s and 107 s against 129 s (doc/failure_ci_time.rst).
.include solver_power.spice
.include saves.spice
.save v(vsense)
* stored start of the search, written by bench/starts.py
.include starts/loop_1v8.spice
.include settle.spice
.control
alterparam tone = 0.5m
reset
option chgtol=1e-12
tran 100p 52.05u 0 1n
.endc

* measures
.control
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let vsense = v(vsense)
wrdata loop.txt vout vsense
rusage cputime
.endc
.end
