* taps: tap steps of both delay lines in the switching stage

.include ../netlist/roundstep_buck.spice

* supplies
vvin vin 0 {vdd}
vavin avin 0 {vdd}

* bias block, its other outputs into the input diodes of the amplifier, comparator and ramp
xbias avin 0 ib_ea ib_cmp ib_ramp ib_dly bias
xdiode_ea ib_ea ib_ea avin avin sky130_fd_pr__pfet_g5v0d10v5 l=2 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode_cmp ib_cmp ib_cmp avin avin sky130_fd_pr__pfet_g5v0d10v5 l=1 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode_ramp ib_ramp ib_ramp avin avin sky130_fd_pr__pfet_g5v0d10v5 l=2 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switching stage, inductor into a held output
* vhold starts the inductor at zero current and steps to zero in 10 ps, because the operating
* point would otherwise put the whole output voltage across the inductor.
xps vin 0 lx cmp rst ib_dly power_stage
l1 lx lx_r 1u
rl lx_r hold 0.419
vhold out hold pwl(0 1.8 10p 0)
vout out 0 1.8

* reset and comparator drive
* Each pin is driven by an output inverter sized as in the ramp and comparator, so each
* source is the inverse of its pin. Two cycles of 200 ns, the second one is measured.
vrst_s rst_b 0 pwl(0 0 30n 0 31n {vdd} 200n {vdd} 201n 0 230n 0 231n {vdd})
vcmp_s cmp_b 0 pwl(0 0 10n 0 11n {vdd} 110n {vdd} 111n 0 210n 0 211n {vdd} 310n {vdd} 311n 0)
xrst_n rst rst_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst_p rst rst_b avin avin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_n cmp cmp_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_p cmp cmp_b avin avin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads as at the top level
ccmp cmp 0 60f
crst rst 0 60f
cdly ib_dly 0 60f

* start with the low side on
.ic v(xps.hs_g0)={vdd} v(xps.hs_g1)={vdd} v(xps.hs_g2)={vdd} v(xps.hs_g3)={vdd} v(xps.hs_g4)={vdd}
+ v(xps.xtc.qb)={vdd} v(xps.xtc.reqb)={vdd} v(xps.xtc.hs_onb)={vdd} v(xps.xtc.ls_on)={vdd}
+ v(xps.xtc.hs4_off)={vdd} v(xps.xtc.hs_okb)=0 v(xps.xtc.ls_okb)={vdd}

* analysis
.save v(vin)
+ v(xps.hs_tap0) v(xps.hs_tap1) v(xps.hs_tap2) v(xps.hs_tap3) v(xps.hs_tap4)
+ v(xps.ls_tap0) v(xps.ls_tap1) v(xps.ls_tap2) v(xps.ls_tap3) v(xps.ls_tap4)
.include solver.spice
* rshunt: 1 Tohm from every node to ground (3.6 pA at VIN), so that KLU's pivots stay sound where
* the timing core's extraction (signoff/timing_core.toml) joins nodes by couplings down to 1e-18 F.
* In the converter decks the shunts stopped loop_1v8's search at its second trial ("Timestep too
* small" at 0.2 ps) on the schematic as well, so only this deck sets them.
.options rshunt=1e12
.control
set num_threads=1
tran 20p 360n 0 50p

* measure every tap at half VIN in the second cycle, both edges of both lines
let half = v(vin)[0]/2
let steps = vector(16)
let failed = 0
let n = 0
foreach line hs ls
  foreach edge rise fall
    let previous = 0
    foreach tap 0 1 2 3 4
      let crossing = -1
      meas tran crossing when v(xps.{$line}_tap{$tap})=$&half {$edge}=1 from=200n
      if crossing < 0
        echo "error: {$line}_tap{$tap} never switches ($edge) in the measured cycle"
        let failed = 1
      end
      if $tap > 0
        let steps[n] = 1e9*(crossing - previous)
        let n = n + 1
      end
      let previous = crossing
    end
  end
end
if failed > 0
  quit 1
end

* report every step, then the figures; the spread is the largest difference between two steps
* of one line and edge, which the layout must hold equal
echo "tap steps in ns (hs rise, hs fall, ls rise, ls fall) $&steps"
let step_min_ns = vecmin(steps)
let step_max_ns = vecmax(steps)
let step_spread_ns = 0
let group = 0
while group < 4
  let first = 4*group
  let last = first + 3
  let spread = vecmax(steps[first,last]) - vecmin(steps[first,last])
  if spread > step_spread_ns
    let step_spread_ns = spread
  end
  let group = group + 1
end
echo "step_min_ns = $&step_min_ns"
echo "step_max_ns = $&step_max_ns"
echo "step_spread_ns = $&step_spread_ns"
.endc
.end
