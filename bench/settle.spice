* settling search of the converter on its board

* The converter is xdut on xboard, with its start estimate in vc0, vout0, il0 and d2_0. The deck
* sets c_out for the output capacitor and iload_settle for the load during the search, and may
* set real_trials (trials with the real capacitor, 6), held_tolerance (the largest step on VC
* and the output that ends the held trials, 1 mV) and gap_tolerance (the largest gap between
* the inductor's mean and the load that keeps a trial, 0.4 mA). A deck that sets window (its
* length, such as 7u) gets its window from the kept trial, run on to that length, and sets the
* instants over which its measurement reads the drift through the output capacitor: two CLK
* edges in drift_edges, or the start, middle and end of two halves in drift_halves. A window
* that drifts by drift_tolerance (0.45 mA) or more counts as one more trial. A deck that sets no
* window runs its own with the time step limit max_step that this file sets, from the kept
* trial's start.
*
* Each trial starts from the operating point of start.spice at a CLK edge. A held trial runs six
* cycles, of which the last two are read, because the first edge after the operating point
* kicks VC and FB by about 0.1 V and the inductor current takes three cycles to lose its start
* transient; trials of four cycles failed at ss_cold (doc/failure_ci_time.rst). With the output
* held by a 1 F capacitor, VC is moved until the current that the inductor settles to equals
* the load, and the amplifier's settled FB, scaled by the divider ratio read at the operating
* point, gives the output that the loop regulates to. Held trials run with chgtol at 1e-12,
* because they only bring VC within about 1 mV. Trials with the real capacitor then correct VC
* alone, at the deck's own tolerance, because the output ripple that the network passes to VC
* moves the trip point, and the first whose inductor current over its last two cycles meets
* the load within gap_tolerance is kept. The window opens from that trial unchanged, so the
* drift rule of the measurement judges the state that the search measured. A search that runs
* out of trials ends the run before any data is written, so its bench fails.
*
* A deck may include a table of stored starts (bench/starts/, written by bench/starts.py from
* the logs of an earlier run) before this file. Each row holds the supply, temperature,
* mismatch switch and seed of a run and the start of the trial that run kept: VC, the inductor's
* valley, the amplifier's first stage, the output capacitor at the edge and the held output.
* A run that finds its row starts with a real-capacitor trial from it, under the same gap and
* drift rules as every real trial, so an unchanged circuit keeps its first trial. A stored
* start that misses the load by store_gap (5 mA) or more, or three real trials from it that are
* not kept, send the search back to held trials from where it stands, as for a run with no row:
* a stale table costs trials and never decides a figure.
*
* The time step is limited to 0.5 ns. With 1 ns the mean of LX wandered by up to 9 mV from
* cycle to cycle, and 0.5 ns moved it by under 1 mV from a 0.2 ns run at 1.8 times the speed.

.param held_capacitor=1 loop_resistance=0.72 stage_resistance=0.3
.param step_last=0 vout_mean=vout0 vc_last=0 gap_last=0 clean_last=0
.csparam vc_now={vc0} vout_now={vout0} step_now={step_last} clean_before={clean_last}
.csparam vout_held={vout_mean} vc_before={vc_last} gap_before={gap_last}
.csparam il_now={il0} d2_now={d2_0} supply_now={vdd} mismatch_now={MC_MM_SWITCH}
.csparam load_settle={iload_settle} c_out_real={c_out} cycle={period} coil={inductance}
.csparam r_inductor={r_coil} r_loop={loop_resistance} r_stage={stage_resistance}
.csparam c_held={held_capacitor}

.control
set held_trials = 8
if $?store_gap = 0
  set store_gap = 5e-3
end
if $?real_trials = 0
  set real_trials = 6
end
if $?held_tolerance = 0
  set held_tolerance = 1e-3
end
if $?gap_tolerance = 0
  set gap_tolerance = 0.4e-3
end
if $?drift_tolerance = 0
  set drift_tolerance = 0.45e-3
end
set max_step = 0.5n
set trial = 0
set real = 0
set settled = 0
let best_gap = 1
set real_capacitor = "$&c_out_real"
set held_from = 0
set stored = 0

* the run's key, and its stored start if the deck's table holds one
let seed_now = 0
if $?seed
  let seed_now = $seed
end
let temp_now = $temp
echo "settle: key supply $&supply_now temp $&temp_now mismatch $&mismatch_now seed $&seed_now"
if $?stored_fields
  let stored_rows = length(stored_starts)/$stored_fields
  let stored_row = 0
  let stored_at = -1
  dowhile stored_row lt stored_rows
    let at = $stored_fields*stored_row
    if abs(stored_starts[at] - supply_now) lt 1m and abs(stored_starts[at+1] - temp_now) lt 1m
      if stored_starts[at+2] = mismatch_now and stored_starts[at+3] = seed_now
        let stored_at = at
      end
    end
    let stored_row = stored_row + 1
  end
  if stored_at ge 0
    let start_vc = stored_starts[stored_at+4]
    let start_il = stored_starts[stored_at+5]
    let start_d2 = stored_starts[stored_at+6]
    let start_vout = stored_starts[stored_at+7]
    let start_held = stored_starts[stored_at+8]
    alterparam vc0 = $&start_vc
    alterparam il0 = $&start_il
    alterparam d2_0 = $&start_d2
    alterparam vout0 = $&start_vout
    alterparam vout_mean = $&start_held
    set stored = 1
    set real = 1
    echo "settle: stored start, vc $&start_vc V"
  end
end
if $stored = 1
  alterparam c_out = $real_capacitor
else
  alterparam c_out = $&c_held
end
reset

dowhile $settled = 0
  * run a trial of six cycles
  * A real-capacitor trial of a deck with a window pauses after six cycles and runs on into
  * the window if it is kept.
  set paused = 0
  if $real gt 0
    if $?window
      set paused = 1
    end
  end
  if $real = 0
    option chgtol=1e-12
  end
  let trial_next = $trial + 1
  echo "settle: trial $&trial_next starts vc0 $&vc_now il0 $&il_now d2_0 $&d2_now vout0 $&vout_now vout_mean $&vout_held"
  if $paused = 1
    stop when time > 3u
    tran 100p $window 0 $max_step
    delete all
  else
    tran 100p 3u 0 $max_step
  end
  let trial = $trial + 1
  set trial = "$&trial"

  * read the last two cycles
  meas tran fb_op find v(xdut.fb) at=0
  meas tran vout_op find v(xboard.co_c) at=0
  meas tran vin_mean avg v(vin) from=2u to=3u
  meas tran lx_mean avg v(lx) from=2u to=3u
  meas tran il_mean avg i(v.xboard.vil) from=2u to=3u
  meas tran fb_mean avg v(xdut.fb) from=2u to=3u
  meas tran d2_mean avg v(xdut.xea.d2) from=2.5u to=3u
  meas tran ramp_top max v(xdut.ramp) from=2.5u to=3u
  meas tran ramp_bottom min v(xdut.ramp) from=2.5u to=3u
  meas tran il_last avg i(v.xboard.vil) from=2.5u to=3u
  meas tran valley_4 find i(v.xboard.vil) at=2u
  meas tran valley_5 find i(v.xboard.vil) at=2.5u
  meas tran valley_6 find i(v.xboard.vil) at=3u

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
  * The modulator gain is VIN over the ramp's swing in the last cycle. Far from the answer the
  * charge balance on LX, referred to the load through the stage's resistance, gives the step,
  * because the current's relaxation is not geometric there. Near it the settled current
  * answers VC by the modulator gain over r_loop, or by the secant of the last two trials
  * where both started from a near step, between a quarter and 1.5 times that. The trial
  * after a far step reads its current up to 13 mA off the line of the later trials, and a
  * slope from the valley ratio (0.46 to 1.86 ohm) sent loadstep_1v0 at ff_hot and loop_1v0
  * at ss_cold through their six held trials (doc/failure_settling_search.rst).
  let modulator_gain = vin_mean/(ramp_top - ramp_bottom)
  let model_slope = modulator_gain/r_loop
  let vc_held = vc_now
  let gap = il_settled - load_settle
  let balance = lx_mean - vout_now - r_inductor*load_settle + r_stage*(il_mean - load_settle)
  let vc_change = -balance/modulator_gain
  let clean = 0
  if $trial gt 1 and abs(step_now) lt 5m
    let clean = 1
  end
  if abs(vc_change) lt 5m
    let slope = model_slope
    if clean and clean_before
      let moved = vc_held - vc_before
      if abs(moved) gt 0.2m
        let secant = (gap - gap_before)/moved
        if secant gt 0.25*model_slope and secant lt 1.5*model_slope
          let slope = secant
        end
      end
    end
    let vc_change = -gap/slope
  end

  echo "settle: trial $trial real $real current settles to $&il_settled A, mean $&il_mean A, loop resistance $&resistance ohm, modulator gain $&modulator_gain"

  * step the real-capacitor trials by a secant on the output's charging current
  * With the real capacitor the current swings with the output filter instead of relaxing
  * geometrically, so its mean over the last two cycles is read, and the loop takes up part
  * of a VC change within the trial. Near the answer that mean scatters by up to 0.4 mA from
  * trial to trial, over two cycles as over four. The current is taken to answer 0.6 times the
  * modulator gain over r_loop, until the secant of two real trials at least 0.2 mV apart,
  * between 0.15 and 1.5 times that, replaces the guess. A step is at most 2 mV.
  if $real gt 0
    let gap = il_mean - load_settle

    * keep a trial whose current meets the load, and check the drift of its window
    * The current over two cycles misses the window's drift by up to 0.25 mA (steady_1v8 at
    * ff_hot read -0.35 mA, and its window drifted by -0.59 mA), so a window that drifts by
    * more than drift_tolerance counts as one more trial, with its drift as the gap.
    if abs(gap) lt $gap_tolerance
      set settled = 1
      if $paused = 1
        resume
        let window_drift = 0
        if $?drift_edges
          meas tran drift_first find v(vout) at=$drift_edges[1]
          meas tran drift_last find v(vout) at=$drift_edges[2]
          let window_drift = c_out_real*(drift_last - drift_first)/($drift_edges[2] - $drift_edges[1])
        end
        if $?drift_halves
          meas tran drift_early avg v(vout) from=$drift_halves[1] to=$drift_halves[2]
          meas tran drift_late avg v(vout) from=$drift_halves[2] to=$drift_halves[3]
          let window_drift = c_out_real*(drift_late - drift_early)/($drift_halves[2] - $drift_halves[1])
        end
        echo "settle: trial $trial window drift $&window_drift A"
        if abs(window_drift) ge $drift_tolerance
          set settled = 0
          let gap = window_drift
        end
      end
    end
    if $settled = 1
      echo "settle: trial $trial kept, vc $&vc_held V, gap $&gap A"
    end

    * step by the secant
    let slope = 0.6*model_slope
    if $real gt 1
      let moved = vc_held - vc_before
      if abs(moved) gt 0.2m
        let secant = (gap - gap_before)/moved
        if secant gt 0.15*model_slope and secant lt 1.5*model_slope
          let slope = secant
        end
      end
    end
    let vc_change = -gap/slope
    if abs(vc_change) gt 2m
      let vc_change = 2m*vc_change/abs(vc_change)
    end
    if abs(gap) lt abs(best_gap)
      let best_gap = gap
    end
  end
  let vc_new = vc_held + vc_change
  let il_new = load_settle - ripple_offset

  * end the real trials on the current, and open the window from that trial
  if $settled = 0
    alterparam vc0 = $&vc_new
    alterparam il0 = $&il_new
    alterparam d2_0 = $&d2_mean
    alterparam step_last = $&vc_change
    alterparam vc_last = $&vc_held
    alterparam gap_last = $&gap
    alterparam clean_last = $&clean

    * correct the output in held trials, and start the next real trial's capacitor at its edge value
    * The real capacitor ripples by about 1.5 mV, so the value at the edge differs from the
    * mean, and a start at the mean would leave a step that the loop takes 10 us to remove.
    let vout_change = 0
    if $real = 0
      let vout_new = vout_op*fb_mean/fb_op
      let vout_change = vout_new - vout_now
      alterparam vout0 = $&vout_new
      alterparam vout_mean = $&vout_new
    else
      meas tran cap_edge find v(xboard.co_c) at=3u
      meas tran cap_mean avg v(xboard.co_c) from=2.5u to=3u
      let vout_new = vout_held + cap_edge - cap_mean
      alterparam vout0 = $&vout_new
    end
    echo "settle: trial $trial vc $&vc_new V step $&vc_change V, output step $&vout_change V"

    * go to the real capacitor once a held trial after the first moves VC and the output by
    * under held_tolerance; the first trial starts the amplifier's first stage off its mean
    if $real = 0
      let agreed = $trial gt $held_from + 1 and abs(vc_change) lt $held_tolerance and abs(vout_change) lt $held_tolerance
      if agreed
        set real = 1
        alterparam c_out = $real_capacitor
      else
        if $trial ge $held_trials + $held_from
          set settled = 2
        end
      end
    else
      let real = $real + 1
      set real = "$&real"
      if $real gt $real_trials
        set settled = 2
      end

      * leave a stored start that misses the load, or whose real trials are not kept, for held trials
      if $stored = 1
        if abs(gap) ge $store_gap or $real gt 3
          echo "settle: trial $trial leaves the stored start, gap $&gap A"
          set stored = 0
          set real = 0
          set held_from = $trial
          set settled = 0
          alterparam c_out = $&c_held
          alterparam vout0 = $&vout_held
          alterparam step_last = 1
          alterparam clean_last = 0
        end
      end
    end
    if $settled = 0
      reset
    end
  end
end

let vc_residual = 1e3*abs(vc_change)
let gap_residual = 1e3*gap
let best_residual = 1e3*best_gap
echo "settle_trials = $trial"
echo "settle_stored = $stored"
echo "settle_vc_mv = $&vc_residual"
echo "settle_gap_ma = $&gap_residual"
if $settled = 2
  echo "error: the settling search ran out of trials, last VC step $&vc_residual mV, last gap $&gap_residual mA, least gap of the real trials $&best_residual mA"
  quit 1
end
.endc
