* Settling testbench body
.include core_fixture.inc

* Sequence
.param half={period/2}
.param hold=2u
.param tail={period/8}
.param fourth_fall={4*period+half+hold}
.param stop_time={fourth_fall+tail}
.param max_step={period/200}
.param vin1=1.02 vin2=0.84 vin3=1.1 vin4=0.7

* Sampling instant, where PS has fallen to 90% of the supply
* The next stage's own switch moves VOUT once its edge is under way, so every end-of-phase figure is read here.
.param sample_fraction=0.9

* Fine step from the fourth amplify edge to 10% past the row's limit
.param fine_step={period/4000}
.param fine_count={ceil(1.1*settle_limit/(4*fine_step))}

.csparam period={period}
.csparam half={half}
.csparam tail={tail}
.csparam max_step={max_step}
.csparam stop_time={stop_time}
.csparam clk_mid={vdd/2}
.csparam sample_level={sample_fraction*vdd}
.csparam vin1={vin1}
.csparam vin2={vin2}
.csparam vin3={vin3}
.csparam vin4={vin4}
.csparam ideal1={ideal_out(vin1)}
.csparam ideal2={ideal_out(vin2)}
.csparam ideal3={ideal_out(vin3)}
.csparam ideal4={ideal_out(vin4)}
.csparam settle_band={settle_band}

* Tighten reltol and cap the step loosely, letting the truncation error keep the step fine through the response and coarse in the hold
.options reltol=1e-4

* Clock, a discarded start period, four samples, the last amplify phase held
Vclk clksrc 0 PWL(0 0
+ {half} 0 {half+1n} {vdd} {period} {vdd} {period+1n} 0
+ {period+half} 0 {period+half+1n} {vdd} {2*period} {vdd} {2*period+1n} 0
+ {2*period+half} 0 {2*period+half+1n} {vdd} {3*period} {vdd} {3*period+1n} 0
+ {3*period+half} 0 {3*period+half+1n} {vdd} {4*period} {vdd} {4*period+1n} 0
+ {4*period+half} 0 {4*period+half+1n} {vdd} {fourth_fall} {vdd} {fourth_fall+1n} 0)

* Input, moved in the middle of each reset phase
Vin vinsrc 0 PWL(0 0.9
+ {period+half/2} 0.9 {period+half/2+5n} {vin1}
+ {2*period+half/2} {vin1} {2*period+half/2+5n} {vin2}
+ {3*period+half/2} {vin2} {3*period+half/2+5n} {vin3}
+ {4*period+half/2} {vin3} {4*period+half/2+5n} {vin4})

* Force a time point every fine_step over the span where settle_ns can fall
* ngspice keeps one max step for a whole run, so this source only sets breakpoints and drives nothing.
* Without it, settle_ns can move by several ns with the step where the output creeps near its band.
* The step is coarse again past the grid, but an output still outside its band there reads beyond the limit.
Vgrid grid 0 PULSE(0 0 {4*period+half} {fine_step} {fine_step} {fine_step} {4*fine_step} {fine_count})
Rgrid grid 0 1Meg

.control
set num_threads=1
save clk vout hold ps vsup#branch
echo "settling run, $&period s period, run to $&stop_time s"
tran 0.1n $&stop_time 0 $&max_step

* Keep the waveform for the datasheet
wrdata settle_wave.txt v(clk) v(vout) v(hold)

* Preset every measure, since a failed one keeps its old value
foreach name edge4 fall1 fall2 fall3 fall4 sample1 sample2 sample3 sample4 mid1 mid2 mid3 mid4 out1 out2 out3 out4 early1 early2 early3 early4 held1 held2 held3 held4 out_final peak leave_time
  let $name = -1
end
let supply_avg = 1

* Find the clock edges
* Measures write to /dev/null, because every name = number line in the log is read as a figure.
meas tran edge4 when v(clk)=$&clk_mid rise=5 > /dev/null
meas tran fall1 when v(clk)=$&clk_mid fall=2 > /dev/null
meas tran fall2 when v(clk)=$&clk_mid fall=3 > /dev/null
meas tran fall3 when v(clk)=$&clk_mid fall=4 > /dev/null
meas tran fall4 when v(clk)=$&clk_mid fall=5 > /dev/null

* Find the sampling instants and the PS midpoints after each fall
let complete = 1
foreach k 1 2 3 4
  let from_time = fall$k - 5n
  meas tran sample$k when v(ps)=$&sample_level fall=1 from=$&from_time > /dev/null
  meas tran mid$k when v(ps)=$&clk_mid fall=1 from=$&from_time > /dev/null
  if fall$k < 0 | sample$k < 0 | mid$k < 0
    let complete = 0
  end
end

if edge4 > 0 & complete > 0
  * Sample the end-of-phase outputs, with the PS midpoint readings and the next stage's held samples for the record
  foreach k 1 2 3 4
    let sample_time = sample$k
    let mid_time = mid$k
    let held_time = fall$k + tail - 1n
    meas tran out$k find v(vout) at=$&sample_time > /dev/null
    meas tran early$k find v(vout) at=$&mid_time > /dev/null
    meas tran held$k find v(hold) at=$&held_time > /dev/null
    let shown_out = out$k
    let shown_early = early$k
    let shown_held = held$k
    echo "sample $k: $&shown_out V at the sampling instant, $&shown_early V at the PS midpoint, next stage holds $&shown_held V"
  end

  * Take the final value 1 ns before the fourth sample's clock edge
  let final_time = fall4 - 1n
  meas tran out_final find v(vout) at=$&final_time > /dev/null
  meas tran peak max v(vout) from=$&edge4 to=$&final_time > /dev/null
  echo "held output $&out_final V"
end

if out1 > 0 & out2 > 0 & out3 > 0 & out4 > 0 & out_final > 0
  * Compare with the ideal output
  let error1 = abs(out1 - ideal1)
  let error2 = abs(out2 - ideal2)
  let error3 = abs(out3 - ideal3)
  let error4 = abs(out4 - ideal4)
  let worst = error1
  if error2 > worst
    let worst = error2
  end
  if error3 > worst
    let worst = error3
  end
  if error4 > worst
    let worst = error4
  end
  let function_mv = 1000*worst
  echo "function_mv = $&function_mv"

  * Take the static gain from samples 3 and 4
  let gain = -(out4 - out3)/(vin4 - vin3)
  let gain_error_pct = (gain/2 - 1)*100
  echo "gain_error_pct = $&gain_error_pct"

  * Report the overshoot above the final value
  if peak > 0
    let overshoot_mv = 1000*(peak - out_final)
    echo "overshoot_mv = $&overshoot_mv"
  end

  * Time the step only on a stage with the right gain and sign
  if abs(out3 - ideal3) < 0.04 & abs(out4 - ideal4) < 0.04
    let band_error = abs(v(vout) - out_final)
    meas tran leave_time when band_error=$&settle_band cross=last from=$&edge4 to=$&final_time > /dev/null
    if leave_time > edge4
      let settle_ns = 1e9*(leave_time - edge4)
      echo "settle_ns = $&settle_ns"
    else
      echo "output never left the band after the edge, settle_ns not printed"
    end
  else
    echo "held outputs off their ideal values, settle_ns not printed"
  end
else
  echo "clock edges or outputs missing, nothing printed"
end

* Average the supply over the periods of samples 2 and 3
let from_time = 2*period
let to_time = 4*period
meas tran supply_avg avg vsup#branch from=$&from_time to=$&to_time > /dev/null
if supply_avg < 0
  let idd_ma = -1000*supply_avg
  echo "idd_ma = $&idd_ma"
end
.endc
