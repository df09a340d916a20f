* Fresma power-up on the top level
.include stage_levels.inc
.include top_fixture.inc

* Sequence
* The supply, the references and every logic level ramp together from zero, and the clock runs at 5 MHz
* from the start with SPEED high. RST_N is released in a reset phase once the supply is up, so FAST rises
* at the 15th fall of CLK, and the run leaves count_room periods and then the samples checked with READY high.
.param period={fast_period}
.param ramp=2u
.param release={ramp+250n}
.param count_room=4
.param checked=4
.param fall_count={15+count_room+checked}
.param stop_time={fall_count*period+50n}

* Cap the step at 2 ns, as in the mode-change testbench
.param max_step=2n

* X starts away from its auto-zero level, as charge left from before the supply came up
.param x_start=0.4
.ic v(xtop.xcore.xstage.x)={x_start}

.csparam period={period}
.csparam ramp={ramp}
.csparam fall_count={fall_count}
.csparam stop_time={stop_time}
.csparam max_step={max_step}
.csparam clk_mid={vdd/2}
.csparam sample_level={0.9*vdd}
.csparam off_level={0.05*vdd}
.csparam high_level={0.9*vdd}
.csparam low_level={0.1*vdd}

* Supply and references
Vsup vsup 0 PWL(0 0 {ramp} {vdd})
Vref06 ref06 0 PWL(0 0 {ramp} {vref06})
Vref09 ref09 0 PWL(0 0 {ramp} {vref09})

* Clock and SPEED at the level of the supply
Vtick tick 0 PULSE(0 1 {period/2} 1n 1n {period/2-1n} {period})
Bclk clksrc 0 V = v(tick)*v(vsup)
Bspeed speedsrc 0 V = v(vsup)
Vrst rstsrc 0 PWL(0 0 {release} 0 {release+1n} {vdd})

* Input, moved 50 ns after every fall of CLK over 5 ns, as in the mode-change testbench
.func stairs(u, start, step, count) {u < start ? 0 : min(count, floor((u-start)/step) + min(1, ((u-start)/step - floor((u-start)/step))*step/5n))}
Bvin vinsrc 0 V = (0.9 + cos(pi*stairs(time, period+50n, period, fall_count))*(0.13 + 0.05*sin(1.7*stairs(time, period+50n, period, fall_count))))*v(vsup)/{vdd}

* Ideal output of the input at each instant
Bideal ideal 0 V = ideal_out(v(vinsrc))

* Tighten the charge tolerance for the standard cells
* Their inner nodes hold about 1 fC, under the default chgtol of 10 fC, so the time step grew across a clock
* edge and a flip-flop could change state on the wrong edge.
.options chgtol=1e-16

.control
set num_threads=1
save clk ready ps hold ideal vdd xtop.fast xtop.xcore.xstage.x
echo "power-up run, $&fall_count falls of CLK, run to $&stop_time s"
tran 0.1n $&stop_time 0 $&max_step

* Preset every measure, since a failed one keeps its old value
foreach name fast_rise ready_rise x_first
  let $name = -1
end

* Find the moves of FAST and READY
* Measures write to /dev/null, because every name = number line in the log is read as a figure.
meas tran fast_rise when v(xtop.fast)=$&clk_mid rise=1 > /dev/null
meas tran ready_rise when v(ready)=$&clk_mid rise=1 > /dev/null
meas tran x_first find v(xtop.xcore.xstage.x) at=0 > /dev/null
echo "X starts at $&x_first V"

* Judge every fall of CLK
* While the supply ramps no sample is valid, so READY above half the supply there counts as an invalid
* sample. That is judged only above half the final supply, below which the logic has no defined level.
let invalid = 0
let first_ready_error = -1
let last_bad_time = 0
let complete = 1
let count = 1
while count <= fall_count
  let nominal_fall = count*period + 0.5n
  if nominal_fall < ramp
    foreach name ready_level supply_level
      let $name = -1
    end
    meas tran ready_level find v(ready) at=$&nominal_fall > /dev/null
    meas tran supply_level find v(vdd) at=$&nominal_fall > /dev/null
    if supply_level < -0.5 | ready_level < -0.5
      echo "fall $&count: READY or the supply could not be read"
      let complete = 0
    end
    if supply_level > clk_mid & ready_level > supply_level/2
      echo "fall $&count: READY high while the supply ramps"
      let invalid = invalid + 1
    end
  else
    foreach name at_fall at_sample at_off held wanted ready_level
      let $name = -1
    end
    let from_time = nominal_fall - 20n
    meas tran at_fall when v(clk)=$&clk_mid fall=1 from=$&from_time > /dev/null
    if at_fall > 0
      let from_time = at_fall - 5n
      meas tran at_sample when v(ps)=$&sample_level fall=1 from=$&from_time > /dev/null
      meas tran at_off when v(ps)=$&off_level fall=1 from=$&from_time > /dev/null
    end
    if at_sample > 0 & at_off > 0
      let held_time = at_off + 5n
      meas tran held find v(hold) at=$&held_time > /dev/null
      meas tran wanted find v(ideal) at=$&at_sample > /dev/null
      meas tran ready_level find v(ready) at=$&at_sample > /dev/null
    end
    if held > 0 & wanted > 0 & ready_level > -0.5
      let error = 1000*abs(held - wanted)
      let state = -1
      if ready_level > high_level
        let state = 1
      end
      if ready_level < low_level
        let state = 0
      end
      echo "fall $&count: error $&error mV, READY $&state"
      if state < 0
        echo "fall $&count: READY at $&ready_level V, neither high nor low"
        let complete = 0
      end
      if error > 20
        let last_bad_time = at_fall
      end
      if state > 0 & first_ready_error < 0
        let first_ready_error = error
      end
      if state > 0 & error > 20
        let invalid = invalid + 1
      end
    else
      echo "fall $&count: no sampling instant or held value"
      let complete = 0
    end
  end
  let count = count + 1
end

if complete > 0 & fast_rise > 0 & ready_rise > 0 & first_ready_error >= 0
  echo "invalid_ready_samples = $&invalid"
  echo "first_ready_error_mv = $&first_ready_error"
  let ready_rise_us = 1e6*ready_rise
  let fast_rise_us = 1e6*fast_rise
  let last_bad_us = 1e6*last_bad_time
  let ready_delay = (ready_rise - fast_rise)/period
  echo "ready_rise_us = $&ready_rise_us"
  echo "fast_rise_us = $&fast_rise_us"
  echo "READY rises $&ready_delay periods after FAST"
  if last_bad_time > 0
    echo "last sample off by more than 20 mV at $&last_bad_us us"
  else
    echo "every sample after the ramp lies within 20 mV"
  end
else
  echo "a sample could not be read, or FAST or READY never rose, nothing printed"
end
.endc
.end
