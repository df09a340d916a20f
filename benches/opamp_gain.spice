* Fresma op-amp DC gain
.include stage_levels.inc
.param speed=1

.include opamp_fixture.inc

* Output servo
* Clamp the servo to 0.4..0.8 V, because an unbounded servo also locks with INN hundreds of volts negative.
Vtarget target 0 0.9
Bservo inn 0 V = 0.6 + 0.2*tanh(5000*(v(out) - v(target)))

* Tighten the tolerances, because the gain is read from microvolt steps at INN.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

.control
set num_threads=1
save v(out) v(inn)

* Sweep the output
dc Vtarget 0.48 1.32 0.02

* Find the least incremental gain
let gain = abs(deriv(v(out)) / deriv(v(inn)))
let inside = (v(out) ge 0.4999) & (v(out) le 1.3001)
let worst = vecmax(gain)
let points = 0
let index = 0
while index < length(gain)
  if inside[index] > 0
    let points = points + 1
    if gain[index] < worst
      let worst = gain[index]
    end
  end
  let index = index + 1
end

* Print nothing where the servo never reached the range
if points > 20
  let gain_db = 20*log10(worst)
  echo "gain_db = $&gain_db"
else
  echo "output reached the 0.5 to 1.3 V range at $&points points only, gain_db not printed"
end
.endc
.end
