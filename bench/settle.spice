* settling search of the converters on their boards

* Converter 1 is xdut on xboard, with its start estimate in vc0, vout0, il0 and d2_0. A deck
* with a second converter (xref on xboard_r, estimate in vc0_r and the like) sets
* units = ( 1 2 ) and gives the params and csparams of unit 2 before including this file. The
* deck also sets c_out for the output capacitors and iload_settle for the load during the
* search, and may set real_trials (the number of trials with the real capacitor, 4),
* held_tolerance (the largest step on VC and the output that ends the held trials, 1 mV) and
* tolerance (the largest VC step that ends the real-capacitor trials, 0.2 mV). The deck runs
* its own window with the time step limit max_step that this file sets.
*
* Each trial starts from the operating point of start.spice at a CLK edge and runs six
* cycles, of which the last two are read, because the first edge after the operating point
* kicks VC and FB by about 0.1 V and the inductor current takes three cycles to lose its
* start transient. With the outputs held by 1 F capacitors, VC is moved until the current
* that the inductor settles to equals the load, and the amplifier's settled FB, scaled by
* the divider ratio read at the operating point, gives the output that the loop regulates
* to. Trials with the real capacitors then correct VC alone, because the output ripple that
* the network passes to VC moves the trip point. A secant step under secant_tolerance (0.5 mV)
* also ends the search, because the secant leaves a small fraction of its step; at 1 mV a
* 0.52 mV secant step left 0.57 mA of drift in loadstep_1v8 at ss_cold. A search that
* runs out of trials ends the run before any data is written, so its bench fails.
*
* The time step is limited to 0.5 ns. With 1 ns the mean of LX wandered by up to 9 mV from
* cycle to cycle, and 0.5 ns moved it by under 1 mV from a 0.2 ns run at 1.8 times the speed.

.param held_capacitor=1 loop_resistance=0.72 stage_resistance=0.3
.param step_last=0 vout_mean=vout0 vc_last=0 gap_last=0
.csparam vc_now_1={vc0} vout_now_1={vout0} step_last_1={step_last}
.csparam vout_mean_1={vout_mean} vc_last_1={vc_last} gap_last_1={gap_last}
.csparam load_settle={iload_settle} c_out_real={c_out} cycle={period} coil={inductance}
.csparam r_inductor={r_coil} r_loop={loop_resistance} r_stage={stage_resistance}
.csparam c_held={held_capacitor}

.control
if $?units = 0
  set units = ( 1 )
end
set boards = ( xboard xboard_r )
set converters = ( xdut xref )
set switch_nodes = ( lx lx_r )
set supply_nodes = ( vin vin_r )
set vc_params = ( vc0 vc0_r )
set vout_params = ( vout0 vout0_r )
set mean_params = ( vout_mean vout_mean_r )
set il_params = ( il0 il0_r )
set d2_params = ( d2_0 d2_0_r )
set step_params = ( step_last step_last_r )
set last_params = ( vc_last vc_last_r )
set gap_params = ( gap_last gap_last_r )
set held_trials = 6
if $?real_trials = 0
  set real_trials = 4
end
if $?held_tolerance = 0
  set held_tolerance = 1e-3
end
if $?tolerance = 0
  set tolerance = 0.2e-3
end
set secant_tolerance = 0.5e-3
set max_step = 0.5n
set trial = 0
set real = 0
set settled = 0
set real_capacitor = "$&c_out_real"
alterparam c_out = $&c_held
reset

dowhile $settled = 0
  tran 100p 3u 0 $max_step
  let trial = $trial + 1
  set trial = "$&trial"
  let worst_vc = 0
  let worst_vout = 0
  let every_secant = 1

  foreach unit $units
    set board = $boards[$unit]
    set converter = $converters[$unit]

    * read the last two cycles
    meas tran fb_op find v({$converter}.fb) at=0
    meas tran vout_op find v({$board}.co_c) at=0
    meas tran vin_mean avg v($supply_nodes[$unit]) from=2u to=3u
    meas tran lx_mean avg v($switch_nodes[$unit]) from=2u to=3u
    meas tran il_mean avg i(v.{$board}.vil) from=2u to=3u
    meas tran fb_mean avg v({$converter}.fb) from=2u to=3u
    meas tran d2_mean avg v({$converter}.xea.d2) from=2.5u to=3u
    meas tran ramp_top max v({$converter}.ramp) from=2.5u to=3u
    meas tran ramp_bottom min v({$converter}.ramp) from=2.5u to=3u
    meas tran il_last avg i(v.{$board}.vil) from=2.5u to=3u
    meas tran valley_4 find i(v.{$board}.vil) at=2u
    meas tran valley_5 find i(v.{$board}.vil) at=2.5u
    meas tran valley_6 find i(v.{$board}.vil) at=3u

    * extrapolate the inductor current to where it settles at this VC
    * The valleys at the CLK edges relax geometrically once the start has died out. Their
    * ratio gives the loop resistance where the steps are large enough to read, and r_loop
    * otherwise.
    let cycle_ratio = exp(-r_loop*cycle/coil)
    let early_step = valley_5 - valley_4
    let late_step = valley_6 - valley_5
    if abs(early_step) gt 1m
      let measured_ratio = late_step/early_step
      if measured_ratio gt 0.3 and measured_ratio lt 0.95
        let cycle_ratio = measured_ratio
      end
    end
    let resistance = -coil*ln(cycle_ratio)/cycle
    let ripple_offset = il_last - valley_5
    let il_settled = valley_6 + late_step*cycle_ratio/(1 - cycle_ratio) + ripple_offset

    * correct VC by the current's distance from the load
    * The modulator gain is VIN over the ramp's swing in the last cycle.
    * Far from the answer the charge balance on LX, referred to the load through the stage's
    * resistance, gives the step, because the current's relaxation is not geometric
    * there. The step is added to the held start value, because VC leaves that value by
    * about a millivolt in the first cycle after the operating point. The next start current
    * is the valley that puts the cycle's mean on the load.
    let modulator_gain = vin_mean/(ramp_top - ramp_bottom)
    let vc_held = vc_now_$unit
    let balance = lx_mean - vout_now_$unit - r_inductor*load_settle + r_stage*(il_mean - load_settle)
    let vc_change = -balance/modulator_gain
    if abs(vc_change) lt 5m
      let vc_change = resistance*(load_settle - il_settled)/modulator_gain
    end

    * extrapolate a run of held steps that shrink slowly in one direction
    * Near a zero valley current the dead time flattens the current's response to VC, so the
    * steps undershoot by a steady ratio, and the rest of such a series is added.
    let previous = step_last_$unit
    if $real = 0
      if abs(previous) gt 0.2m
        let step_ratio = vc_change/previous
        if step_ratio gt 0.3 and step_ratio lt 0.95
          let vc_change = vc_change/max(1 - step_ratio, 0.25)
        end
      end
    end

    * step the real-capacitor trials by a secant on the output's charging current
    * With the real capacitor the current swings with the output filter instead of relaxing
    * geometrically, so its mean over the last two cycles is read, and the loop takes up part
    * of a VC change within the trial. The current is taken to answer a third as much as in a
    * held trial until the secant of two real trials, between 0.05 and 1.5 times the held
    * slope, replaces that guess.
    let gap = il_settled - load_settle
    if $real gt 0
      let gap = il_mean - load_settle
      let held_slope = modulator_gain/resistance
      let slope = held_slope/3
      let unit_secant = 0
      if $real gt 1
        let moved = vc_held - vc_last_$unit
        if abs(moved) gt 20u
          let secant = (gap - gap_last_$unit)/moved
          if secant gt 0.05*held_slope and secant lt 1.5*held_slope
            let slope = secant
            let unit_secant = 1
          end
        end
      end
      if unit_secant = 0
        let every_secant = 0
      end
      let vc_change = -gap/slope
      if abs(vc_change) gt 2m
        let vc_change = 2m*vc_change/abs(vc_change)
      end
    end
    let vc_new = vc_held + vc_change
    let il_new = load_settle - ripple_offset
    alterparam $vc_params[$unit] = $&vc_new
    alterparam $il_params[$unit] = $&il_new
    alterparam $d2_params[$unit] = $&d2_mean
    alterparam $step_params[$unit] = $&vc_change
    alterparam $last_params[$unit] = $&vc_held
    alterparam $gap_params[$unit] = $&gap

    * correct the output in held trials, and start the real capacitor at its CLK-edge value
    * The real capacitor ripples by about 1.5 mV, so the value at the edge differs from the
    * mean, and a start at the mean would leave a step that the loop takes 10 us to remove.
    let vout_change = 0
    if $real = 0
      let vout_new = vout_op*fb_mean/fb_op
      let vout_change = vout_new - vout_now_$unit
      alterparam $vout_params[$unit] = $&vout_new
      alterparam $mean_params[$unit] = $&vout_new
    else
      meas tran cap_edge find v({$board}.co_c) at=3u
      meas tran cap_mean avg v({$board}.co_c) from=2.5u to=3u
      let vout_new = vout_mean_$unit + cap_edge - cap_mean
      alterparam $vout_params[$unit] = $&vout_new
    end
    echo "settle: trial $trial unit $unit real $real current settles to $&il_settled A, loop resistance $&resistance ohm, modulator gain $&modulator_gain"
    echo "settle: trial $trial unit $unit vc $&vc_new V step $&vc_change V, output step $&vout_change V"
    if abs(vc_change) gt worst_vc
      let worst_vc = abs(vc_change)
    end
    if abs(vout_change) gt worst_vout
      let worst_vout = abs(vout_change)
    end
  end
  set vc_step = "$&worst_vc"
  set vout_step = "$&worst_vout"

  * go to the real capacitors once the held trials agree
  if $real = 0
    let agreed = worst_vc lt $held_tolerance and worst_vout lt $held_tolerance
    if agreed
      set real = 1
      alterparam c_out = $real_capacitor
      if $real_trials = 0
        set settled = 1
      end
    else
      if $trial ge $held_trials
        set settled = 2
      end
    end
  else
    let close = worst_vc lt $tolerance or (every_secant and worst_vc lt $secant_tolerance)
    if close
      set settled = 1
    else
      let real = $real + 1
      set real = "$&real"
      if $real gt $real_trials
        set settled = 2
      end
    end
  end
  reset
end

let vc_residual = 1e3*$vc_step
let vout_residual = 1e3*$vout_step
echo "settle_trials = $trial"
echo "settle_vc_mv = $&vc_residual"
echo "settle_vout_mv = $&vout_residual"
if $settled = 2
  echo "error: the settling search ran out of trials, last steps $&vc_residual mV on VC and $&vout_residual mV on the output"
  quit 1
end
.endc
