* converter test environment

* The deck sets target, range_level, load_first, load_second, step_at and vc0 before this file.
.include ../netlist/roundstep_buck.spice

* battery, input capacitor and bond wires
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

* reference, clock and range pin
vref ref_s 0 0.6
rref ref_s ref 10k
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclk clk_s clk 50
vrange range_s 0 {range_level}
rrange range_s range 1k

* converter, with VSENSE at the output capacitor
xdut vin avin vss lx vout ref clk range roundstep_buck

* inductor, output capacitor and load
l1 lx lx_r 1u ic={il0}
rl lx_r vout 0.419
rco vout co_esr 5m
lco co_esr co_c 0.5n
cout co_c 0 20u
viload vout load_m 0
iload load_m 0 pwl(0 {load_first} {step_at} {load_first} {step_at+100n} {load_second})

* steady start: valley current, network charged to the steady VC, low side on
.param il0={load_first - 0.25*(vdd-target)*target/vdd}
.param fb_tap={0.6}
.ic v(bat)={vdd} v(bat_m)={vdd} v(pin_vin)={vdd} v(cin_esr)={vdd} v(cin_c)={vdd}
+ v(vin_w)={vdd} v(vin)={vdd} v(avin_m)={vdd} v(avin_w)={vdd} v(avin)={vdd}
+ v(vout)={target} v(co_esr)={target} v(co_c)={target} v(load_m)={target} v(lx)=0
+ v(xdut.vc)={vc0} v(xdut.fb)=0.6 v(ref)=0.6
+ v(xdut.xps.hs_g0)={vdd} v(xdut.xps.hs_g1)={vdd} v(xdut.xps.hs_g2)={vdd} v(xdut.xps.hs_g3)={vdd} v(xdut.xps.hs_g4)={vdd}
+ v(xdut.xps.ls_g0)={vdd} v(xdut.xps.ls_g1)={vdd} v(xdut.xps.ls_g2)={vdd} v(xdut.xps.ls_g3)={vdd} v(xdut.xps.ls_g4)={vdd}
+ v(xdut.xps.xtc.qb)={vdd} v(xdut.xps.xtc.reqb)={vdd} v(xdut.xps.xtc.hs_onb)={vdd} v(xdut.xps.xtc.ls_on)={vdd}
+ v(xdut.xps.xtc.hs4_off)={vdd} v(xdut.xps.xtc.hs_okb)=0 v(xdut.xps.xtc.ls_okb)={vdd}
