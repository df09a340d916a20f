* Reset loop phase margin
.include stage_levels.inc
.param speed=1

.include stage_loop.inc

* Share the ideal sources between the copies
Vsupply supply 0 {vdd}
Vfast fastsource 0 {speed*vdd}
Vref06 ref06source 0 {vref06}
Vref09 ref09source 0 {vref09}
Vinput inputsource 0 {vref09}

* Inject a voltage into the first copy
XVOLTAGE supply fastsource ref06source ref09source inputsource vopout vout vx stage_loop reset=1
Vvsense vamp vopout 0
Vvinject vout vamp dc 0 ac 1

* Inject a current into the second copy
XCURRENT supply fastsource ref06source ref09source inputsource iopout iout ix stage_loop reset=1
Visense iamp iopout 0
Viload iout iamp 0
Iiinject 0 iamp dc 0 ac 1

.control
set num_threads=1
save v(vamp) v(vout) i(visense) i(viload) v(iout)

* Report the auto-zero level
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
wrdata reset_loop.txt loop_db loop_phase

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
echo "output $output_level V, crossover $&crossover_mhz MHz, margin $&margin deg, phase $&start_phase deg at 1 kHz and $&guard_phase deg at crossover/100"

* Print only a margin from a negative-feedback loop with a crossover
* Judge the sign two decades below the crossover, as the amplify-loop testbench does.
if crossover > 0
  if abs(guard_phase + 60) < 90
    echo "pm_deg = $&margin"
  end
end
.endc

.end
