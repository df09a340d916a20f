* Fresma power-up on the top level
.include stage_levels.inc
.include top_fixture.inc

* Mode
* SPEED sits at the level of the supply in fast mode and at ground in slow mode, and the clock runs at
* the mode's rate from the start.
.param speed=1
.param period={speed > 0.5 ? fast_period : slow_period}

* Sequence
* The supply, the references and every logic level ramp together from zero. RST_N is released a quarter
* period into a reset phase once the supply is up. READY's count starts when FAST rises, four falls of
* CLK after the release in fast mode (two rises for each synchroniser), and one fall after it in slow
* mode, where FAST stays low. The run leaves count_room periods and then the samples checked with READY high.
.param ramp=2u
* The 0.01 keeps floor() clear of rounding error where the ramp is a whole number of periods.
.param release_fall={floor(ramp/period+0.01)+1}
.param release={release_fall*period+period/4}
.param count_start={release_fall+(speed > 0.5 ? 4 : 1)}
.param count_room=4
.param checked=4
.param fall_count={count_start+count_room+checked}
.param stop_time={fall_count*period+50n}

* Cap the step at 2 ns, as in the mode-change testbench
.param max_step=2n

* X starts away from its auto-zero level, as charge left from before the supply came up
.param x_start=0.4
.ic v(xtop.xcore.xstage.x)={x_start}

.csparam fast_mode={speed > 0.5 ? 1 : 0}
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
Bspeed speedsrc 0 V = {speed > 0.5 ? 1 : 0}*v(vsup)
Vrst rstsrc 0 PWL(0 0 {release} 0 {release+1n} {vdd})

* Input, moved 50 ns after every fall of CLK over 5 ns, as in the mode-change testbench
.func stairs(u, start, step, count) {u < start ? 0 : min(count, floor((u-start)/step) + min(1, ((u-start)/step - floor((u-start)/step))*step/5n))}
Bvin vinsrc 0 V = (0.9 + cos(pi*stairs(time, period+50n, period, fall_count))*(0.13 + 0.05*sin(1.7*stairs(time, period+50n, period, fall_count))))*v(vsup)/{vdd}

* Ideal output of the input at each instant
Bideal ideal 0 V = ideal_out(v(vinsrc))

* Tighten the charge tolerance for the standard cells
* Their inner nodes hold about 1 fC, under the default chgtol of 10 fC, so the time step grew across a clock
* edge and a flip-flop could change state on the wrong edge. At 1e-15 READY still rose two periods early
* at ff_cold.
.options chgtol=1e-16

.control
set num_threads=1
save clk ready ps vout hold ideal vdd xtop.fast
echo "power-up run, $&fall_count falls of CLK, run to $&stop_time s"
tran 0.1n $&stop_time 0 $&max_step
rusage time

* Preset every measure, since a failed one keeps its old value
foreach name fast_rise fast_peak ready_rise
  let $name = -1
end

* Find the moves of FAST and READY
* Measures write to /dev/null, because every name = number line in the log is read as a figure. FAST's
* rise is looked for in fast mode only, because a measure that finds nothing voids the run.
meas tran fast_peak max v(xtop.fast) > /dev/null
if fast_mode > 0.5
  meas tran fast_rise when v(xtop.fast)=$&clk_mid rise=1 > /dev/null
end
meas tran ready_rise when v(ready)=$&clk_mid rise=1 > /dev/null

* Judge every fall of CLK
* While the supply ramps no sample is valid, so READY above half the supply there counts as an invalid
* sample. That is judged only above half the final supply, below which the logic has no defined level.
let invalid = 0
let checked = 0
let worst = 0
let worst_held = 0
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
    foreach name at_fall at_sample at_off held output wanted ready_level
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
      meas tran output find v(vout) at=$&at_sample > /dev/null
      meas tran wanted find v(ideal) at=$&at_sample > /dev/null
      meas tran ready_level find v(ready) at=$&at_sample > /dev/null
    end
    if held > 0 & output > 0 & wanted > 0 & ready_level > -0.5
      let error = 1000*abs(output - wanted)
      let held_error = 1000*abs(held - wanted)
      let state = -1
      if ready_level > high_level
        let state = 1
      end
      if ready_level < low_level
        let state = 0
      end
      echo "fall $&count: $&error mV off at the sampling instant, $&held_error mV held, READY $&state"
      if state < 0
        echo "fall $&count: READY at $&ready_level V, neither high nor low"
        let complete = 0
      end
      if error > 20
        let last_bad_time = at_fall
      end
      if state > 0
        let checked = checked + 1
        if error > worst
          let worst = error
        end
        if held_error > worst_held
          let worst_held = held_error
        end
        if error > 20
          let invalid = invalid + 1
        end
      end
    else
      echo "fall $&count: no sampling instant or reading"
      let complete = 0
    end
  end
  let count = count + 1
end

* Expect FAST to follow SPEED
if fast_mode > 0.5 & fast_rise < 0
  echo "FAST never rose in fast mode"
  let complete = 0
end
if fast_mode < 0.5 & fast_peak > clk_mid
  echo "FAST rose in slow mode"
  let complete = 0
end

if complete > 0 & ready_rise > 0 & checked > 0
  echo "invalid_ready_samples = $&invalid"
  echo "error_mv = $&worst"
  echo "held_error_mv = $&worst_held"

  * Place the rises of FAST and READY after their falls of CLK
  foreach edge fast_rise ready_rise
    let edge_at = $edge
    if edge_at > 0
      let falls_before = floor(edge_at/period)
      let shown_at = 1e6*edge_at
      echo "$edge after fall $&falls_before of CLK, at $&shown_at us"
    end
  end
  if last_bad_time > 0
    let last_bad_us = 1e6*last_bad_time
    echo "last sample off by more than 20 mV at the sampling instant at $&last_bad_us us"
  else
    echo "every sample after the ramp lies within 20 mV at the sampling instant"
  end
else
  echo "a sample could not be read, FAST did not follow SPEED, or READY never rose, nothing printed"
end
.endc
.end
