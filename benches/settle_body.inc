* Settling testbench body
.include ../spice/levels/fresma_core.spice

* Sequence
.param half={period/2}
.param hold=2u
.param stop_time={4*period+half+hold}
.param max_step={period/200}
.param vin1=1.02 vin2=0.84 vin3=1.1 vin4=0.7
.csparam period={period}
.csparam half={half}
.csparam stop_time={stop_time}
.csparam max_step={max_step}
.csparam clk_mid={vdd/2}
.csparam vin1={vin1}
.csparam vin2={vin2}
.csparam vin3={vin3}
.csparam vin4={vin4}

* Tighten reltol and cap the step loosely, letting the truncation error keep the step fine through the response and coarse in the hold
.options reltol=1e-4

* Supplies
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vsupload vddload 0 {vdd}

* References and bias
Vref06 ref06 0 0.6
Rref06 ref06 vref06 100
Vref09 ref09 0 0.9
Rref09 ref09 vref09 100
Ibias 0 ibias 10u
Rbias ibias 0 10Meg
Vfast fastsrc 0 {speed*vdd}
Rfast fastsrc fast 1k

* Clock, a discarded start period, four samples, the last amplify phase held
Vclk clksrc 0 PWL(0 0
+ {half} 0 {half+1n} {vdd} {period} {vdd} {period+1n} 0
+ {period+half} 0 {period+half+1n} {vdd} {2*period} {vdd} {2*period+1n} 0
+ {2*period+half} 0 {2*period+half+1n} {vdd} {3*period} {vdd} {3*period+1n} 0
+ {3*period+half} 0 {3*period+half+1n} {vdd} {4*period} {vdd} {4*period+1n} 0
+ {4*period+half} 0 {4*period+half+1n} {vdd})
Rclk clksrc clk 50

* Input, moved in the middle of each reset phase
Vin vinsrc 0 PWL(0 0.9
+ {period+half/2} 0.9 {period+half/2+5n} {vin1}
+ {2*period+half/2} {vin1} {2*period+half/2+5n} {vin2}
+ {3*period+half/2} {vin2} {3*period+half/2+5n} {vin3}
+ {4*period+half/2} {vin3} {4*period+half/2+5n} {vin4})
Rin vinsrc vin 2k

* Device under test
Xcore vdd 0 clk fast ibias vin vout vref06 vref09 fresma_core

* Next stage
* The core does not bring out its phases, so a second generator on the same CLK drives the load switch.
* It runs from its own supply to stay out of idd_ma.
Xloadclk vddload 0 clk lp1 lp1b lp1e lp1eb lp2 lp2b fresma_clkgen
Xloadsw vout hold lp2 lp2b vddload 0 fresma_tg
Xloadcap hold 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Stage switch gates on the second generator
Vpark park 0 0.9
Xpark1 park park lp1 lp1b vddload 0 fresma_tg
Xpark2 park park lp1 lp1b vddload 0 fresma_tg
Xpark3 park park lp1e lp1eb vddload 0 fresma_tg
Xpark4 park park lp1e lp1eb vddload 0 fresma_tg
Xpark5 park park lp2 lp2b vddload 0 fresma_tg
Xpark6 park park lp2 lp2b vddload 0 fresma_tg

.control
set num_threads=1
save clk vout vsup#branch
echo "settling run, $&period s period, held to $&stop_time s"
tran 0.1n $&stop_time 0 $&max_step

* Preset every measure, since a failed one keeps its old value
let edge4 = -1
let end1 = -1
let end2 = -1
let end3 = -1
let out1 = -1
let out2 = -1
let out3 = -1
let out4 = -1
let out_final = -1
let supply_avg = 1
let leave_time = -1

* Find the clock edges
* Measures write to /dev/null, because every name = number line in the log is read as a figure.
meas tran edge4 when v(clk)=$&clk_mid rise=5 > /dev/null
meas tran end1 when v(clk)=$&clk_mid fall=2 > /dev/null
meas tran end2 when v(clk)=$&clk_mid fall=3 > /dev/null
meas tran end3 when v(clk)=$&clk_mid fall=4 > /dev/null

if edge4 > 0 & end1 > 0 & end2 > 0 & end3 > 0
  let end4 = edge4 + half
  let final_time = stop_time - 1n

  * Sample the end-of-phase outputs
  meas tran out1 find v(vout) at=$&end1 > /dev/null
  meas tran out2 find v(vout) at=$&end2 > /dev/null
  meas tran out3 find v(vout) at=$&end3 > /dev/null
  meas tran out4 find v(vout) at=$&end4 > /dev/null
  meas tran out_final find v(vout) at=$&final_time > /dev/null
  echo "outputs $&out1 $&out2 $&out3 $&out4 V, held to $&out_final V"
end

if out1 > -0.5 & out2 > -0.5 & out3 > -0.5 & out4 > -0.5 & out_final > -0.5
  * Compare with 0.9 - 2 (VIN - 0.9)
  let error1 = abs(out1 - (2.7 - 2*vin1))
  let error2 = abs(out2 - (2.7 - 2*vin2))
  let error3 = abs(out3 - (2.7 - 2*vin3))
  let error4 = abs(out4 - (2.7 - 2*vin4))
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
  let gain = -(out_final - out3)/(vin4 - vin3)
  let gain_error_pct = (gain/2 - 1)*100
  echo "gain_error_pct = $&gain_error_pct"

  * Time the step only on a stage with the right gain and sign
  if abs(out3 - (2.7 - 2*vin3)) < 0.04 & abs(out_final - (2.7 - 2*vin4)) < 0.04
    let band_error = abs(v(vout) - out_final)
    meas tran leave_time when band_error=0.8m cross=last from=$&edge4 > /dev/null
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
