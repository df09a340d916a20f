* Fresma op-amp DC gain
.include stage_levels.inc
.param speed=1

.include opamp_fixture.inc

.include opamp_servo.inc

* Tighten the tolerances, because the gain is read from microvolt steps at INN.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
save v(out) v(inn)

* Trim the output to VREF09
op
let trim = vref09 - v(inn)
alter Vtrim dc = trim

* Sweep the output from 0.48 to 1.32 V
dc Vsweep -0.42 0.42 0.02

* Find the least incremental gain over 0.5 to 1.3 V
* Keep the sign: INN must fall as OUT rises, so a positive slope fails the row.
let gain = -deriv(v(out)) / deriv(v(inn))
let worst = vecmax(gain)
let points = 0
let misplaced = 0
let wrong = 0
let index = 1
while index < length(gain) - 1
  let level = vref09 - 0.42 + 0.02*index
  if abs(v(out)[index] - level) > 1m
    let misplaced = misplaced + 1
  end
  if gain[index] <= 0
    let wrong = wrong + 1
  end
  if gain[index] < worst
    let worst = gain[index]
  end
  let points = points + 1
  let index = index + 1
end

* Print nothing where the servo missed its levels or the gain has the wrong sign
if misplaced > 0
  echo "output off its level at $&misplaced of $&points points, gain_db not printed"
else
  if wrong > 0
    echo "gain of the wrong sign at $&wrong of $&points points, gain_db not printed"
  else
    let gain_db = 20*log10(worst)
    echo "gain_db = $&gain_db"
  end
end
.endc
.end
