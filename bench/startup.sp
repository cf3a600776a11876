bias start-up from a ramped supply

* supplies ramped in 10 us and in 1 ms, each feeding its own bias
vfast SUPPLY_FAST 0 pwl(0 0 10u {vdd})
rfast SUPPLY_FAST AVIN_FAST 0.1
vslow SUPPLY_SLOW 0 pwl(0 0 1m {vdd})
rslow SUPPLY_SLOW AVIN_SLOW 0.1

xbias_fast AVIN_FAST 0 EA_FAST CMP_FAST RAMP_FAST DLY_FAST bias
xbias_slow AVIN_SLOW 0 EA_SLOW CMP_SLOW RAMP_SLOW DLY_SLOW bias

* load every output with the PMOS diode of its block
xea_fast EA_FAST EA_FAST AVIN_FAST AVIN_FAST sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1
xcmp_fast CMP_FAST CMP_FAST AVIN_FAST AVIN_FAST sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
xramp_fast RAMP_FAST RAMP_FAST AVIN_FAST AVIN_FAST sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
xdly_fast DLY_FAST DLY_FAST AVIN_FAST AVIN_FAST sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
xea_slow EA_SLOW EA_SLOW AVIN_SLOW AVIN_SLOW sky130_fd_pr__pfet_g5v0d10v5 L=2 W=5 nf=1
xcmp_slow CMP_SLOW CMP_SLOW AVIN_SLOW AVIN_SLOW sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
xramp_slow RAMP_SLOW RAMP_SLOW AVIN_SLOW AVIN_SLOW sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
xdly_slow DLY_SLOW DLY_SLOW AVIN_SLOW AVIN_SLOW sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1

.save v(AVIN_FAST) v(AVIN_SLOW) v(xbias_fast.SU) v(xbias_fast.VN) v(xbias_slow.SU) v(xbias_slow.VN)
* Read the current inside XR1 itself, not a mirror copy, so that a start-up
* device left on cannot pass for core current. The vector follows the
* schematic names of XR1 and its kit element rbody.
.save @r.xbias_fast.xr1.rbody[i] @r.xbias_slow.xr1.rbody[i]

.control
set num_threads=1
tran 0.2u 1.1m 0 1u uic

* read the resistor branch at the end, and fail while the start-up device conducts
foreach ramp fast slow
  let branch_current = 0
  let startup_gate = 1
  let core_gate = 0
  meas tran branch_current find @r.xbias_{$ramp}.xr1.rbody[i] at=1.09m
  meas tran startup_gate find v(xbias_{$ramp}.SU) at=1.09m
  meas tran core_gate find v(xbias_{$ramp}.VN) at=1.09m
  let overdrive = startup_gate - core_gate
  let ibias = 1e6*abs(branch_current)
  if overdrive > 0
    echo "error: start-up device still on after the $ramp ramp"
    let ibias = 0
  end
  echo "ibias_ua = $&ibias"
end
.endc
.end
