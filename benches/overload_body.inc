* Overload testbench body
.include core_fixture.inc

* Sequence
* Samples 4 and 11 are the in-range references for samples 6 and 13, with the same input and the same input two samples back.
* Samples 5 and 7 overload on the high side and 12 and 14 on the low side, and samples 8 and 15 are held for the settling time.
.param half={period/2}
.param hold=2u
.param tail={period/8}
.param max_step={period/200}
.param t1={period} t2={2*period} t3={3*period} t4={4*period} t5={5*period} t6={6*period} t7={7*period} t8={8*period}
.param t9={t8+half+hold} t10={t9+period} t11={t10+period} t12={t11+period} t13={t12+period} t14={t13+period} t15={t14+period}
.param t16={t15+half+hold}
.param stop_time={t16+tail}
.param vin1=1.02 vin2=0.7 vin3=1.1 vin4=0.7 vin5=1.3 vin6=0.7 vin7=1.3 vin8=0.7
.param vin9=1.1 vin10=0.7 vin11=1.1 vin12=0.5 vin13=1.1 vin14=0.5 vin15=1.1

* Sampling instant, where PS has fallen to 90% of the supply
.param sample_fraction=0.9

* Fine step from each held amplify edge to 10% past the row's limit
.param fine_step={period/4000}
.param fine_count={ceil(1.1*settle_limit/(4*fine_step))}

.csparam period={period}
.csparam max_step={max_step}
.csparam stop_time={stop_time}
.csparam clk_mid={vdd/2}
.csparam sample_level={sample_fraction*vdd}
.csparam settle_band={settle_band}
.csparam ideal4={ideal_out(vin4)}
.csparam ideal5={ideal_out(vin5)}
.csparam ideal6={ideal_out(vin6)}
.csparam ideal7={ideal_out(vin7)}
.csparam ideal8={ideal_out(vin8)}
.csparam ideal11={ideal_out(vin11)}
.csparam ideal12={ideal_out(vin12)}
.csparam ideal13={ideal_out(vin13)}
.csparam ideal14={ideal_out(vin14)}
.csparam ideal15={ideal_out(vin15)}

* Tighten reltol as the settling testbench does
.options reltol=1e-4

* Clock, a discarded start period and fifteen samples
Vclk clksrc 0 PWL(0 0
+ {half} 0 {half+1n} {vdd} {t1} {vdd} {t1+1n} 0
+ {t1+half} 0 {t1+half+1n} {vdd} {t2} {vdd} {t2+1n} 0
+ {t2+half} 0 {t2+half+1n} {vdd} {t3} {vdd} {t3+1n} 0
+ {t3+half} 0 {t3+half+1n} {vdd} {t4} {vdd} {t4+1n} 0
+ {t4+half} 0 {t4+half+1n} {vdd} {t5} {vdd} {t5+1n} 0
+ {t5+half} 0 {t5+half+1n} {vdd} {t6} {vdd} {t6+1n} 0
+ {t6+half} 0 {t6+half+1n} {vdd} {t7} {vdd} {t7+1n} 0
+ {t7+half} 0 {t7+half+1n} {vdd} {t8} {vdd} {t8+1n} 0
+ {t8+half} 0 {t8+half+1n} {vdd} {t9} {vdd} {t9+1n} 0
+ {t9+half} 0 {t9+half+1n} {vdd} {t10} {vdd} {t10+1n} 0
+ {t10+half} 0 {t10+half+1n} {vdd} {t11} {vdd} {t11+1n} 0
+ {t11+half} 0 {t11+half+1n} {vdd} {t12} {vdd} {t12+1n} 0
+ {t12+half} 0 {t12+half+1n} {vdd} {t13} {vdd} {t13+1n} 0
+ {t13+half} 0 {t13+half+1n} {vdd} {t14} {vdd} {t14+1n} 0
+ {t14+half} 0 {t14+half+1n} {vdd} {t15} {vdd} {t15+1n} 0
+ {t15+half} 0 {t15+half+1n} {vdd} {t16} {vdd} {t16+1n} 0)

* Input, moved in the middle of each reset phase
Vin vinsrc 0 PWL(0 0.9
+ {t1+half/2} 0.9 {t1+half/2+5n} {vin1}
+ {t2+half/2} {vin1} {t2+half/2+5n} {vin2}
+ {t3+half/2} {vin2} {t3+half/2+5n} {vin3}
+ {t4+half/2} {vin3} {t4+half/2+5n} {vin4}
+ {t5+half/2} {vin4} {t5+half/2+5n} {vin5}
+ {t6+half/2} {vin5} {t6+half/2+5n} {vin6}
+ {t7+half/2} {vin6} {t7+half/2+5n} {vin7}
+ {t8+half/2} {vin7} {t8+half/2+5n} {vin8}
+ {t9+half/2} {vin8} {t9+half/2+5n} {vin9}
+ {t10+half/2} {vin9} {t10+half/2+5n} {vin10}
+ {t11+half/2} {vin10} {t11+half/2+5n} {vin11}
+ {t12+half/2} {vin11} {t12+half/2+5n} {vin12}
+ {t13+half/2} {vin12} {t13+half/2+5n} {vin13}
+ {t14+half/2} {vin13} {t14+half/2+5n} {vin14}
+ {t15+half/2} {vin14} {t15+half/2+5n} {vin15})

* Force a time point every fine_step over the span where settle_ns can fall
* These sources only set breakpoints, as in the settling testbench.
Vgrid8 grid8 0 PULSE(0 0 {t8+half} {fine_step} {fine_step} {fine_step} {4*fine_step} {fine_count})
Rgrid8 grid8 0 1Meg
Vgrid15 grid15 0 PULSE(0 0 {t15+half} {fine_step} {fine_step} {fine_step} {4*fine_step} {fine_count})
Rgrid15 grid15 0 1Meg

.control
set num_threads=1
save clk vout hold ps
echo "overload run, $&period s period, run to $&stop_time s"
tran 0.1n $&stop_time 0 $&max_step

* Preset every measure, since a failed one keeps its old value
foreach k 4 5 6 7 8 11 12 13 14 15
  let edge$k = -1
  let fall$k = -1
  let sample$k = -1
  let out$k = -1
end
foreach k 8 15
  let final$k = -1
  let leave$k = -1
end

* Read every sample of interest at its sampling instant
* Measures write to /dev/null, because every name = number line in the log is read as a figure.
let complete = 1
foreach k 4 5 6 7 8 11 12 13 14 15
  let count = $k + 1
  meas tran edge$k when v(clk)=$&clk_mid rise=$&count > /dev/null
  meas tran fall$k when v(clk)=$&clk_mid fall=$&count > /dev/null
  if fall$k > 0
    let from_time = fall$k - 5n
    meas tran sample$k when v(ps)=$&sample_level fall=1 from=$&from_time > /dev/null
  end
  if sample$k > 0
    let sample_time = sample$k
    meas tran out$k find v(vout) at=$&sample_time > /dev/null
  end
  if edge$k < 0 | sample$k < 0 | out$k < 0
    let complete = 0
  end
  let shown_out = out$k
  let shown_ideal = ideal$k
  echo "sample $k: $&shown_out V at the sampling instant, ideal $&shown_ideal V"
end

if complete > 0
  * Check that every overload drove the output beyond its range
  let reached = 1
  foreach k 5 7
    if out$k > 0.4
      let reached = 0
    end
  end
  foreach k 12 14
    if out$k < 1.4
      let reached = 0
    end
  end

  * Check the gain and sign of every in-range sample
  let placed = 1
  foreach k 4 6 8 11 13 15
    if abs(out$k - ideal$k) > 0.04
      let placed = 0
    end
  end

  * Time the held samples after each overload
  foreach k 8 15
    let final_time = fall$k - 1n
    let start_time = edge$k
    meas tran final$k find v(vout) at=$&final_time > /dev/null
    let band_error = abs(v(vout) - final$k)
    meas tran leave$k when band_error=$&settle_band cross=last from=$&start_time to=$&final_time > /dev/null
    let shown_final = final$k
    echo "sample $k: held output $&shown_final V"
  end

  if reached > 0
    * Compare every sample after an overload with 0.9 - 2 (VIN - 0.9)
    let worst = 0
    foreach k 6 8 13 15
      let error = abs(out$k - ideal$k)
      if error > worst
        let worst = error
      end
    end
    let function_mv = 1000*worst
    echo "function_mv = $&function_mv"

    if placed > 0
      * Compare each sample after an overload with the same sample after an in-range one
      let memory_high = 1000*(out6 - out4)
      let memory_low = 1000*(out13 - out11)
      echo "after the high-side overload the sample moves by $&memory_high mV, after the low-side one by $&memory_low mV"
      let memory_mv = abs(memory_high)
      if abs(memory_low) > memory_mv
        let memory_mv = abs(memory_low)
      end
      echo "memory_mv = $&memory_mv"

      * Take the slower side, only when both outputs left their band after the edge
      if leave8 > edge8 & leave15 > edge15
        let settle_high = 1e9*(leave8 - edge8)
        let settle_low = 1e9*(leave15 - edge15)
        echo "settling after the high-side overload $&settle_high ns, after the low-side one $&settle_low ns"
        let settle_ns = settle_high
        if settle_low > settle_ns
          let settle_ns = settle_low
        end
        echo "settle_ns = $&settle_ns"
      else
        echo "an output never left its band after the edge, settle_ns not printed"
      end
    else
      echo "in-range outputs off their ideal values, settle_ns and memory_mv not printed"
    end
  else
    echo "an overload left the output inside its range, nothing printed"
  end
else
  echo "clock edges or outputs missing, nothing printed"
end
.endc
