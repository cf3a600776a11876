* converter test environment

.include ../netlist/roundstep_buck.spice

* inductor's series resistance, Q of 30 at 2 MHz
.param r_coil=0.419

* board: battery, input capacitor, bond wires, reference, clock, range pin, filter and load
.subckt board vin avin vss lx vout ref clk range target=1.8 high=1 load_first=0.1 load_second=0.1 step_at=1 cout=20u
+ vstart={vout0} istart={il0}
vbat bat 0 {vdd}
vibat bat bat_m 0
rbat bat_m pin_vin 0.1
rcin pin_vin cin_esr 5m
lcin cin_esr cin_c 0.5n
ccin cin_c 0 10u
lvin pin_vin vin_w 1n
rvin vin_w vin 0.63m
viavin pin_vin avin_m 0
lavin avin_m avin_w 1n
ravin avin_w avin 0.63m
lgnd vss gnd_w 1n
rgnd gnd_w 0 0.63m
vref ref_s 0 0.6
rref ref_s ref 10k
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk clk_s clk 50
vrange range_s 0 {high*vdd}
rrange range_s range 1k
l1 lx lx_m 1u
vil lx_m lx_r 0
rl lx_r hold {r_coil}
* Only at the operating point: sets the inductor current istart while the low side (about
* 0.21 ohm with its bond wire) is on and the output sits at vstart, then steps to zero in
* 10 ps, which moves the inductor current by under 20 uA.
vhold vout hold pwl(0 {vstart + 0.63*istart} 10p 0)
rco vout co_esr 5m
lco co_esr co_c 0.5n
cout co_c 0 {cout}
viload vout load_m 0
iload load_m 0 pwl(0 {load_first} {step_at} {load_first} {step_at+100n} {load_second})
.ends

* controller bias for the benches of the switching stage alone: the bias block on AVIN with
* its decap, its amplifier, comparator and ramp outputs into those blocks' input devices, and
* IB_DLY out to the stage
.subckt bias_input ib avin width=1 length=1 diffusion=0.29
xm ib ib avin avin sky130_fd_pr__pfet_g5v0d10v5 L={length} W={width} nf=1
+ ad={width*diffusion} as={width*diffusion} pd={2*(width+diffusion)} ps={2*(width+diffusion)}
.ends
.subckt controller_bias avin vss ib_dly
xbias avin vss ib_ea ib_cmp ib_ramp ib_dly bias
xdecap_avin avin vss decap
xload_ea ib_ea avin bias_input width=5 length=2
xload_cmp ib_cmp avin bias_input width=4 length=1
xload_ramp ib_ramp avin bias_input width=8 length=2
.ends
