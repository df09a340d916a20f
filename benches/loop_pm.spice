* Amplify loop phase margin
.include stage_levels.inc
.param speed=1

.include stage_loop.inc

* Share the ideal sources between the copies
Vsupply supply 0 {vdd}
Vfast fastsource 0 {speed*vdd}
Vref06 ref06source 0 {vref06}
Vref09 ref09source 0 {vref09}
Vinput inputsource 0 {vref09}
Vtarget target 0 0.9

* Inject a voltage into the first copy
XVOLTAGE supply fastsource ref06source ref09source inputsource vopout vout vx stage_loop reset=0
Vvsense vamp vopout 0
Vvinject vout vamp dc 0 ac 1

* Inject a current into the second copy
XCURRENT supply fastsource ref06source ref09source inputsource iopout iout ix stage_loop reset=0
Visense iamp iopout 0
Viload iout iamp 0
Iiinject 0 iamp dc 0 ac 1

* Servo the output level through X
* Feed X through 1e15 H, so that the servo sets the DC level and is inert above 1 Hz.
Bvservo vservo 0 V = 0.6 + 0.2*tanh(500*(v(vout) - v(target)))
Lvservo vservo vx 1e15
Biservo iservo 0 V = 0.6 + 0.2*tanh(500*(v(iout) - v(target)))
Liservo iservo ix 1e15

.control
set num_threads=1
save v(vamp) v(vout) i(visense) i(viload) v(iout)
set worst = 1000

* Probe each output level
foreach level 0.5 0.9 1.3
  alter vtarget dc = $level
  let input = 1.35 - $level/2
  alter vinput dc = input
  op
  let level_out = v(iout)
  set output_level = "$&level_out"
  ac dec 50 1k 10g

  * Combine the two injections
  let tv = -v(vamp)/v(vout)
  let ti = i(visense)/(-i(viload))
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)

  * Keep the loop's curve for the datasheet
  wrdata loop_{$level}.txt loop_db loop_phase

  * Find the crossover and its margin
  let crossover = -1
  let margin = -1
  let guard_phase = 180
  meas ac crossover when loop_db=0 fall=last > /dev/null
  if crossover > 0
    meas ac phase_cross find loop_phase at=crossover > /dev/null
    let margin = 180 + phase_cross
    let guard_frequency = crossover/100
    meas ac guard_phase find loop_phase at=guard_frequency > /dev/null
  end
  let start_phase = loop_phase[0]
  let crossover_mhz = crossover/1e6
  echo "level $level: output $output_level V, crossover $&crossover_mhz MHz, margin $&margin deg, phase $&start_phase deg at 1 kHz and $&guard_phase deg at crossover/100"

  * Reject a missing crossover or a wrong sign
  * Judge the sign two decades below the crossover, because the leak of the open S_az turns the phase near 1 kHz.
  * A loop of the right sign sits between -90 and 0 deg there, and a wrong sign puts it 180 deg away.
  if crossover < 0
    set worst = -1000
  end
  if abs(guard_phase + 60) > 90
    set worst = -1000
  end
  if margin < $worst
    set worst = "$&margin"
  end
end

if $worst > 0
  echo "pm_deg = $worst"
end
.endc

.end
