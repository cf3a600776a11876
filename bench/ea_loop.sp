error amplifier loop in its Type-3 network

* supply with battery resistance and bond wire
vbat BAT 0 {vdd}
rbat BAT PIN 0.1
lbond PIN BOND 1n
rbond BOND AVIN 0.63m

* reference 0.6 V through 10 kOhm, shared by both ranges
vref REFSRC 0 0.6
rref REFSRC REF 10k

* range 1.8 V: bias, amplifier, network
xbias_high AVIN 0 IB_HIGH CMP_HIGH RAMP_HIGH DLY_HIGH bias
xea_high AVIN 0 REF FB_HIGH VCA_HIGH IB_HIGH error_amp
xcomp_high AVIN 0 VSENSE_HIGH FB_HIGH VC_HIGH AVIN compensator

* range 1.0 V
xbias_low AVIN 0 IB_LOW CMP_LOW RAMP_LOW DLY_LOW bias
xea_low AVIN 0 REF FB_LOW VCA_LOW IB_LOW error_amp
xcomp_low AVIN 0 VSENSE_LOW FB_LOW VC_LOW 0 compensator

* load the unused bias outputs with their blocks' PMOS diodes
xdiode1 CMP_HIGH CMP_HIGH AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
xdiode2 RAMP_HIGH RAMP_HIGH AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
xdiode3 DLY_HIGH DLY_HIGH AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
xdiode4 CMP_LOW CMP_LOW AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
xdiode5 RAMP_LOW RAMP_LOW AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1
xdiode6 DLY_LOW DLY_LOW AVIN AVIN sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1

* comparator input gate and wire on VC
xgate_high TAIL_HIGH VC_HIGH TAIL_HIGH TAIL_HIGH sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1
vtail_high TAIL_HIGH 0 1.8
cwire_high VC_HIGH 0 50f
xgate_low TAIL_LOW VC_LOW TAIL_LOW TAIL_LOW sky130_fd_pr__pfet_g5v0d10v5 L=1 W=20 nf=1
vtail_low TAIL_LOW 0 1.8
cwire_low VC_LOW 0 50f

* Break the loop at VC with both a voltage and a current injection (Middlebrook's
* general method). The amplifier's output impedance is not small against the
* network at every frequency, and a voltage injection alone reads a large loop
* gain on a dead amplifier, while the combined figure goes to zero.
vprobe_high VC_HIGH VCA_HIGH dc 0 ac 1
iinject_high 0 VC_HIGH dc 0 ac 0
vprobe_low VC_LOW VCA_LOW dc 0 ac 1
iinject_low 0 VC_LOW dc 0 ac 0

* output capacitor holding VSENSE
* The source behind it servos VC at DC to its steady value, 0.3 V plus
* (VOUT + 100 mA x 0.72 Ohm)/5, because the network has no DC path around the
* amplifier and VC would otherwise rest at a rail. Its 1 kOhm into 20 uF keeps
* it quiet above 10 Hz.
vsteady_high VCSS_HIGH 0 0.674
vtarget_high TARGET_HIGH 0 1.8
eservo_high SERVO_HIGH TARGET_HIGH VC_HIGH VCSS_HIGH 5
rservo_high SERVO_HIGH VSENSE_HIGH 1k
cout_high VSENSE_HIGH ESR_HIGH 20u
resr_high ESR_HIGH ESL_HIGH 5m
lesl_high ESL_HIGH 0 0.5n

vsteady_low VCSS_LOW 0 0.514
vtarget_low TARGET_LOW 0 1.0
eservo_low SERVO_LOW TARGET_LOW VC_LOW VCSS_LOW 5
rservo_low SERVO_LOW VSENSE_LOW 1k
cout_low VSENSE_LOW ESR_LOW 20u
resr_low ESR_LOW ESL_LOW 5m
lesl_low ESL_LOW 0 0.5n

.control
set num_threads=1
op
set dc_plot = $curplot
let vc_high = v(VC_HIGH) - v(VCSS_HIGH)
let vc_low = v(VC_LOW) - v(VCSS_LOW)

* run the voltage injection, then the current injection
ac dec 40 10 1g
set voltage_plot = $curplot
alter @vprobe_high[acmag] = 0
alter @vprobe_low[acmag] = 0
alter @iinject_high[acmag] = 1
alter @iinject_low[acmag] = 1
ac dec 40 10 1g
set current_plot = $curplot

* combine both injections per range and check its crossover
let failures = 0
foreach range high low
  let tv = -{$voltage_plot}.v(VCA_$range)/{$voltage_plot}.v(VC_$range)
  let ia = {$current_plot}.i(vprobe_$range)
  let ti = ia/(1 - ia)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)

  * count the 0 dB crossings over the sweep
  let last = length(loop_db) - 1
  let above = loop_db gt 0
  let crossings = mean(abs(above[1,last] - above[0,last - 1]))*last
  let low_db = loop_db[0]

  * take the one fall from the low-frequency gain, from a settled DC point
  * A sweep that starts below 0 dB or crosses more than once has no single crossover, and
  * a later fall would read the margin of a resonance rather than of the loop.
  let vc_error = abs({$dc_plot}.vc_$range)
  let fc = 0
  if vc_error > 0.05
    echo "error: VC is $&vc_error V away from its steady value in range $range"
    let failures = failures + 1
  else
    if low_db le 0
      echo "error: the loop gain is $&low_db dB at the lowest frequency in range $range"
      let failures = failures + 1
    else
      if crossings ne 1
        echo "error: the loop gain crosses 0 dB $&crossings times in range $range"
        let failures = failures + 1
      else
        meas ac fc when loop_db=0 fall=1
        if fc le 0
          echo "error: no loop gain crossover in range $range"
          let failures = failures + 1
        else
          meas ac phase_at_fc find loop_phase at=fc
          let pm_$range = 180 + phase_at_fc
          let fc_mhz_$range = fc/1e6
        end
      end
    end
  end
end

* print only when both ranges hold, and void the run otherwise
if failures > 0
  echo "error: $&failures range(s) without a valid crossover"
  quit 1
end
foreach range high low
  let pm = pm_$range
  let fc_mhz = fc_mhz_$range
  echo "range $range: crossover $&fc_mhz MHz, phase margin $&pm deg"
  echo "fc_mhz = $&fc_mhz"
  echo "pm_deg = $&pm"
end
.endc
.end
