* Reset loop phase margin
.param speed=1

* Stage in the reset state, cut open at the op-amp output
.subckt reset_loop supply fastsource ref06source ref09source inputsource opout out
Rsupply supply vdd 1
Ibias 0 ibias 10u
Rbias ibias 0 10Meg
Rfast fastsource fast 1k
XBIAS vdd 0 ibias fast ibn fresma_bias
Rref06 ref06source vref06 100
Rref09 ref09source vref09 100
Rinput inputsource vin 2k

* Hold the phases
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vp1e p1e 0 {vdd}
Vp1eb p1eb 0 0
Vp2 p2 0 0
Vp2b p2b 0 {vdd}

* Wire the stage from its leaf cells
XOPAMP vdd 0 vref06 x opout ibn fresma_opamp
XCAPS l x f 0 fresma_capnet
XSIN vin l p2 p2b vdd 0 fresma_tg
XSREF vref09 l p1 p1b vdd 0 fresma_tg
XSFR f vref09 p1 p1b vdd 0 fresma_tg
XSFO1 f out p2 p2b vdd 0 fresma_tg
XSFO2 f out p2 p2b vdd 0 fresma_tg
XSAZ1 x out p1e p1eb vdd 0 fresma_tg
XSAZ2 x out p1e p1eb vdd 0 fresma_tg

* Add the next stage, holding its last sample
XSNEXT out next p2 p2b vdd 0 fresma_tg
XCNEXT next 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* Give the held sample a DC path
Rhold next 0 1e12
.ends reset_loop

* Share the ideal sources between the copies
Vsupply supply 0 {vdd}
Vfast fastsource 0 {speed*vdd}
Vref06 ref06source 0 0.6
Vref09 ref09source 0 0.9
Vinput inputsource 0 0.9

* Inject a voltage into the first copy
XVOLTAGE supply fastsource ref06source ref09source inputsource vopout vout reset_loop
Vvsense vamp vopout 0
Vvinject vout vamp dc 0 ac 1

* Inject a current into the second copy
XCURRENT supply fastsource ref06source ref09source inputsource iopout iout reset_loop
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

* Find the crossover and its margin
let crossover = -1
let margin = -1
meas ac crossover when loop_db=0 fall=last > /dev/null
if crossover > 0
  meas ac phase_cross find loop_phase at=crossover > /dev/null
  let margin = 180 + phase_cross
end
let start_phase = abs(loop_phase[0])
let crossover_mhz = crossover/1e6
echo "output $output_level V, crossover $&crossover_mhz MHz, margin $&margin deg"

* Print only a margin from a negative-feedback loop with a crossover
if crossover > 0
  if start_phase < 30
    echo "pm_deg = $&margin"
  end
end
.endc

.end
