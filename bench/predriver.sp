* predriver: delay into the high-side final drivers of one power segment

.include ../netlist/roundstep_buck.spice

* supplies
vvin vin 0 {vdd}

* input from a tap buffer, sized as in the timing core
vin_s in_b 0 pwl(0 0 20n 0 20.2n {vdd} 70n {vdd} 70.2n 0)
xin_n in in_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_p in in_b vin vin sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* predriver into segment 0's high side
* LX sits at VIN, so the switch carries no current when its gate turns on; the low side is
* held off and its hold input follows this predriver as in the stage.
xpd vin 0 in pu pd predriver
cpu pu 0 40f
cpd pd 0 40f
xseg vin 0 lx pu pd vin vin hs_gate ls_gate pd vin 0 0 power_segment
vlx lx 0 {vdd}

* analysis
.save v(vin) v(in) v(pu) v(pd) v(hs_gate)
.include solver.spice
.control
set num_threads=1
tran 10p 120n 0 20p

* delay from each input edge to each output at half VIN
let half = v(vin)[0]/2
let delays = vector(4)
let failed = 0
let n = 0
foreach edge rise fall
  let start = -1
  meas tran start when v(in)=$&half {$edge}=1
  if start < 0
    echo "error: the input never makes its $edge edge"
    let failed = 1
  end
  foreach output pu pd
    let crossing = -1
    meas tran crossing when v({$output})=$&half cross=1 from=$&start
    if crossing < 0
      echo "error: {$output} does not follow the input's $edge edge"
      let failed = 1
    end
    let delays[n] = 1e9*(crossing - start)
    let n = n + 1
  end
end
if failed > 0
  quit 1
end

* report every delay, then the figure
echo "delays in ns (rise to pu, rise to pd, fall to pu, fall to pd) $&delays"
let delay_max_ns = vecmax(delays)
echo "delay_max_ns = $&delay_max_ns"
.endc
.end
