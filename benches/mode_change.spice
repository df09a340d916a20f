* Fresma mode change on the top level
.include stage_levels.inc
.include top_fixture.inc

* Sequence
* The clock starts fast with SPEED high, goes slow with SPEED, and comes back fast with it.
* Each stretch leaves count_room periods after its change of FAST, then the samples checked with READY high.
* Keep count_room at READY_PERIODS of the controller, so that a longer count leaves fewer samples checked.
.param release=250n
.param count_room=4
.param checked_first=3 checked_slow=4 checked_back=4
.param fast_pulses={5+count_room+checked_first}
.param slow_start={fast_pulses*fast_period}
.param speed_fall={slow_start+50n}
.param slow_pulses={2+count_room+checked_slow}
.param back_start={slow_start+slow_period/2+slow_pulses*slow_period}
.param speed_rise={back_start+20n}
.param back_falls={3+count_room+checked_back}
.param stop_time={back_start+fast_period/2+(back_falls-1)*fast_period+50n}
.param fall_count={fast_pulses+slow_pulses+back_falls}

* Cap the step at 2 ns
* At 2 ns the samples at the sampling instant lie within 0.2 mV of a run capped at 0.5 ns (ff_hot, both
* testbenches), and the held samples of the core alone within 0.3 mV of a run capped at 0.03 ns.
.param max_step=2n

* Print the settling of the output, the bias lines and the replica gate with detail=1
.param detail=0

.csparam detail={detail}
.csparam fall_count={fall_count}
.csparam stop_time={stop_time}
.csparam max_step={max_step}
.csparam clk_mid={vdd/2}
.csparam sample_level={0.9*vdd}
.csparam off_level={0.05*vdd}
.csparam high_level={0.9*vdd}
.csparam low_level={0.1*vdd}

* Supply and references
Vsup vsup 0 {vdd}
Vref06 ref06 0 {vref06}
Vref09 ref09 0 {vref09}

* Clock, three pulse trains in series
* The rate changes with SPEED, and the phase in progress ends at the new rate. The last slow amplify phase
* is cut to 80 ns after SPEED rises, a short sample at the slow bias that READY must mark.
Vclkfirst clkslow 0 PULSE(0 {vdd} {fast_period/2} 1n 1n {fast_period/2-1n} {fast_period} {fast_pulses})
Vclkslow clkback clkslow PULSE(0 {vdd} {slow_start+slow_period/2} 1n 1n {slow_period/2-1n} {slow_period} {slow_pulses})
Vclkback clksrc clkback PULSE(0 {vdd} {back_start} 1n 1n {fast_period/2-1n} {fast_period})

* SPEED falls in a reset phase and rises 20 ns into an amplify phase
Vspeed speedsrc 0 PWL(0 {vdd} {speed_fall} {vdd} {speed_fall+1n} 0 {speed_rise} 0 {speed_rise+1n} {vdd})
Vrst rstsrc 0 PWL(0 0 {release} 0 {release+1n} {vdd})

* Input, moved 50 ns after every fall of CLK over 5 ns
* moves() counts the moves so far, rising from one integer to the next over each edge. The level
* alternates about 0.9 V by 80 to 180 mV, so a stale sample is off by at least 320 mV.
.func stairs(u, start, step, count) {u < start ? 0 : min(count, floor((u-start)/step) + min(1, ((u-start)/step - floor((u-start)/step))*step/5n))}
.func moves(u) {stairs(u, fast_period+50n, fast_period, fast_pulses) + stairs(u, slow_start+slow_period+50n, slow_period, slow_pulses) + stairs(u, back_start+fast_period/2+50n, fast_period, back_falls)}
Bvin vinsrc 0 V = 0.9 + cos(pi*moves(time))*(0.13 + 0.05*sin(1.7*moves(time)))

* Ideal output of the input at each instant
Bideal ideal 0 V = ideal_out(v(vinsrc))

* Tighten the charge tolerance for the standard cells
* Their inner nodes hold about 1 fC, under the default chgtol of 10 fC, so the time step grew across a clock
* edge and a flip-flop could change state on the wrong edge. At 1e-15 READY still rose two periods early
* at ff_cold.
.options chgtol=1e-16

.control
set num_threads=1
save clk speed ready ps vout hold ideal xtop.fast
if detail > 0
  save xtop.xcore.ibn xtop.xcore.ibo xtop.xcore.xstage.xopamp.vz
end
echo "mode-change run, $&fall_count falls of CLK, run to $&stop_time s"
tran 0.1n $&stop_time 0 $&max_step
rusage time

* Preset every measure, since a failed one keeps its old value
foreach name speed_low_at speed_high_at fast_first fast_fall fast_back ready_first ready_drop ready_second ready_again ready_third
  let $name = -1
end

* Find the moves of SPEED, FAST and READY
* Measures write to /dev/null, because every name = number line in the log is read as a figure.
meas tran speed_low_at when v(speed)=$&clk_mid fall=1 > /dev/null
meas tran speed_high_at when v(speed)=$&clk_mid rise=1 > /dev/null
meas tran fast_first when v(xtop.fast)=$&clk_mid rise=1 > /dev/null
meas tran fast_fall when v(xtop.fast)=$&clk_mid fall=1 > /dev/null
meas tran fast_back when v(xtop.fast)=$&clk_mid rise=2 > /dev/null
meas tran ready_first when v(ready)=$&clk_mid rise=1 > /dev/null
meas tran ready_drop when v(ready)=$&clk_mid fall=1 > /dev/null
meas tran ready_second when v(ready)=$&clk_mid rise=2 > /dev/null
meas tran ready_again when v(ready)=$&clk_mid fall=2 > /dev/null
meas tran ready_third when v(ready)=$&clk_mid rise=3 > /dev/null

* Read every sample at its sampling instant and as the next stage holds it
* The held value is read 5 ns after PS is fully off, so that it carries the next stage's own pedestal.
let samples = fall_count
let fall_at = vector(samples)
let instant_of = vector(samples)
let held_of = vector(samples)
let ready_of = vector(samples)
if detail > 0
  let bias_of = vector(samples)
  let load_of = vector(samples)
  let replica_of = vector(samples)
end
let complete = 1
let index = 0
while index < samples
  foreach name at_fall at_sample at_off held output wanted ready_level bias outbias replica
    let $name = -1
  end
  let count = index + 1
  meas tran at_fall when v(clk)=$&clk_mid fall=$&count > /dev/null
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
    if detail > 0
      meas tran bias find v(xtop.xcore.ibn) at=$&at_sample > /dev/null
      meas tran outbias find v(xtop.xcore.ibo) at=$&at_sample > /dev/null
      meas tran replica find v(xtop.xcore.xstage.xopamp.vz) at=$&at_sample > /dev/null
    end
  end
  if held > 0 & output > 0 & wanted > 0 & ready_level > -0.5 & (detail < 1 | (bias > 0 & outbias > 0 & replica > 0))
    let fall_at[index] = at_fall
    let instant_of[index] = 1000*abs(output - wanted)
    let held_of[index] = 1000*abs(held - wanted)
    if detail > 0
      let bias_of[index] = bias
      let load_of[index] = outbias
      let replica_of[index] = replica
    end
    if ready_level > high_level
      let ready_of[index] = 1
    else
      if ready_level < low_level
        let ready_of[index] = 0
      else
        echo "sample $&count: READY at $&ready_level V, neither high nor low"
        let complete = 0
      end
    end
  else
    echo "sample $&count: no sampling instant or reading"
    let complete = 0
  end
  let index = index + 1
end

if speed_low_at < 0 | speed_high_at < 0 | fast_first < 0 | fast_fall < 0 | fast_back < 0
  echo "SPEED or FAST did not move both ways"
  let complete = 0
end
if ready_first < 0 | ready_drop < 0 | ready_second < 0 | ready_again < 0 | ready_third < 0
  echo "READY did not rise three times and fall twice"
  let complete = 0
end

if complete > 0
  * Place each move of FAST and READY after its fall of CLK
  foreach edge fast_first fast_fall fast_back ready_first ready_drop ready_second ready_again ready_third
    let edge_at = $edge
    let falls_before = 0
    let index = 0
    while index < samples
      if fall_at[index] < edge_at
        let falls_before = falls_before + 1
      end
      let index = index + 1
    end
    let shown_at = 1e6*edge_at
    echo "$edge after fall $&falls_before of CLK, at $&shown_at us"
  end

  * Judge every sample taken with READY high
  let checked = 0
  let worst = 0
  let worst_held = 0
  let index = 0
  while index < samples
    if ready_of[index] > 0.5
      let checked = checked + 1
      if instant_of[index] > worst
        let worst = instant_of[index]
      end
      if held_of[index] > worst_held
        let worst_held = held_of[index]
      end
    end
    let index = index + 1
  end
  echo "ready_samples = $&checked"
  if checked > 0
    echo "error_mv = $&worst"
    echo "held_error_mv = $&worst_held"
  end

  * Record the samples between each change of SPEED and the change of FAST that follows it
  if detail > 0
    let start_slow_pending = speed_low_at
    let end_slow_pending = fast_fall
    let start_fast_pending = speed_high_at
    let end_fast_pending = fast_back
    foreach window slow_pending fast_pending
      let window_start = start_$window
      let window_end = end_$window
      let number = 0
      let index = 0
      while index < samples
        if fall_at[index] > window_start & fall_at[index] < window_end
          let number = number + 1
          let shown_instant = instant_of[index]
          let shown_held = held_of[index]
          let shown_ready = ready_of[index]
          echo "$window sample $&number: $&shown_instant mV off at the sampling instant, $&shown_held mV held, READY $&shown_ready"
        end
        let index = index + 1
      end
    end
  end

  * Count the samples with READY low after each change of FAST
  * With detail=1, also count the samples up to the last one off by more than 20 mV, and for the bias
  * lines and the replica gate up to the last one more than 1 mV from the window's last sample.
  let start_after_reset = fast_first
  let end_after_reset = speed_low_at
  let start_to_slow = fast_fall
  let end_to_slow = speed_high_at
  let start_to_fast = fast_back
  let end_to_fast = stop_time
  let fewest_low = 1e9
  foreach window after_reset to_slow to_fast
    let window_start = start_$window
    let window_end = end_$window
    let last_index = -1
    let index = 0
    while index < samples
      if fall_at[index] > window_start & fall_at[index] < window_end
        let last_index = index
      end
      let index = index + 1
    end
    let number = 0
    let last_bad = 0
    let last_bad_held = 0
    let last_bias = 0
    let last_load = 0
    let last_replica = 0
    let ready_after = -1
    let index = 0
    while index < samples & last_index >= 0
      if fall_at[index] > window_start & fall_at[index] < window_end
        let number = number + 1
        if ready_of[index] > 0.5 & ready_after < 0
          let ready_after = number - 1
        end
        if detail > 0
          let shown_instant = instant_of[index]
          let shown_held = held_of[index]
          let shown_ready = ready_of[index]
          let bias_step = 1000*(bias_of[index] - bias_of[last_index])
          let load_step = 1000*(load_of[index] - load_of[last_index])
          let replica_step = 1000*(replica_of[index] - replica_of[last_index])
          echo "$window sample $&number: $&shown_instant mV off at the sampling instant, $&shown_held mV held, READY $&shown_ready, IBN $&bias_step mV, IBO $&load_step mV and replica gate $&replica_step mV from the last sample"
          if shown_instant > 20
            let last_bad = number
          end
          if shown_held > 20
            let last_bad_held = number
          end
          if abs(bias_step) > 1
            let last_bias = number
          end
          if abs(load_step) > 1
            let last_load = number
          end
          if abs(replica_step) > 1
            let last_replica = number
          end
        end
      end
      let index = index + 1
    end
    if detail > 0 & number > 0 & last_bad < number
      echo "settle_periods_$window = $&last_bad"
    end
    if detail > 0 & number > 0 & last_bad_held < number
      echo "held_settle_periods_$window = $&last_bad_held"
    end
    if detail > 0 & number > 2
      echo "bias_periods_$window = $&last_bias"
      echo "load_bias_periods_$window = $&last_load"
      echo "replica_periods_$window = $&last_replica"
    end
    if ready_after >= 0
      echo "READY rises $&ready_after samples after the change ($window)"
      if ready_after < fewest_low
        let fewest_low = ready_after
      end
    else
      echo "READY never rose after the change ($window)"
      let fewest_low = -1
    end
  end

  * Report the shortest count of READY low periods that the controller gave
  if fewest_low >= 0
    echo "ready_periods = $&fewest_low"
  end
else
  echo "a sample could not be read, nothing printed"
end
.endc
.end
