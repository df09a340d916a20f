* Clock generator timing
.include stage_levels.inc
.include ../spice/levels/fresma_network.spice

* Drive the supply and the 5 MHz clock
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vclock clocksource 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
Rclock clocksource clk 50

XCLKGEN vdd 0 clk p1 p1b p1e p1eb p2 p2b ps psb fresma_clkgen

* Load the phases with the stage's own network
* X and the output sit at the reset level, the input and the reference at VREF09.
Vref06 ref06 0 {vref06}
Vref09 ref09 0 {vref09}
XNETWORK vdd 0 ref09 ref06 ref09 ref06 p1 p1b p1e p1eb p2 p2b fresma_network

* Load P1 and P1B with Cc_b's switch in the op-amp
* The switch has exactly the devices of a transmission gate, which stands in for it and keeps the drawn op-amp out of this testbench.
XSCCB ref06 ref06 p1 p1b vdd 0 fresma_tg

* Load PS and PSB with the next stage's switch
XSNEXT ref09 ref09 ps psb vdd 0 fresma_tg

.control
set num_threads=1
save v(supply) v(clk) v(p1) v(p1e) v(p2) v(p2b) v(ps) v(psb) i(vsupply)
tran 20p 1220n 0 20p
let half = 0.5*v(supply)[0]
let low = 0.05*v(supply)[0]
let high = 0.95*v(supply)[0]

* Preset every measure, since a failed one keeps its old value
foreach name clkrise4 p1fall4 p1efall4 p2rise4 clkrise5 p1fall5 p1efall5 p2rise5 p2fall4 p1rise4 p1erise4 p2fall5 p1rise5 p1erise5 clkfall4 psfall4 psoff4 psboff4 p2start4 p2bstart4 clkfall5 psfall5 psoff5 psboff5 p2start5 p2bstart5
  let $name = -1
end
let charge = 1

* Time the amplify edges of the last two periods
meas tran clkrise4 when v(clk)=half rise=1 td=850n > /dev/null
meas tran p1fall4 when v(p1)=half fall=1 td=850n > /dev/null
meas tran p1efall4 when v(p1e)=half fall=1 td=850n > /dev/null
meas tran p2rise4 when v(p2)=half rise=1 td=850n > /dev/null
meas tran clkrise5 when v(clk)=half rise=1 td=1050n > /dev/null
meas tran p1fall5 when v(p1)=half fall=1 td=1050n > /dev/null
meas tran p1efall5 when v(p1e)=half fall=1 td=1050n > /dev/null
meas tran p2rise5 when v(p2)=half rise=1 td=1050n > /dev/null

* Time the reset edges of the last two periods
meas tran p2fall4 when v(p2)=half fall=1 td=950n > /dev/null
meas tran p1rise4 when v(p1)=half rise=1 td=950n > /dev/null
meas tran p1erise4 when v(p1e)=half rise=1 td=950n > /dev/null
meas tran p2fall5 when v(p2)=half fall=1 td=1150n > /dev/null
meas tran p1rise5 when v(p1)=half rise=1 td=1150n > /dev/null
meas tran p1erise5 when v(p1e)=half rise=1 td=1150n > /dev/null

* Time the sampling edges, from the ends of the PS and PSB edges to the starts of the P2 and P2B edges
meas tran clkfall4 when v(clk)=half fall=1 td=950n > /dev/null
meas tran psfall4 when v(ps)=half fall=1 td=950n > /dev/null
meas tran psoff4 when v(ps)=low fall=1 td=950n > /dev/null
meas tran psboff4 when v(psb)=high rise=1 td=950n > /dev/null
meas tran p2start4 when v(p2)=high fall=1 td=950n > /dev/null
meas tran p2bstart4 when v(p2b)=low rise=1 td=950n > /dev/null
meas tran clkfall5 when v(clk)=half fall=1 td=1150n > /dev/null
meas tran psfall5 when v(ps)=half fall=1 td=1150n > /dev/null
meas tran psoff5 when v(ps)=low fall=1 td=1150n > /dev/null
meas tran psboff5 when v(psb)=high rise=1 td=1150n > /dev/null
meas tran p2start5 when v(p2)=high fall=1 td=1150n > /dev/null
meas tran p2bstart5 when v(p2b)=low rise=1 td=1150n > /dev/null

* Average the supply current over the last two periods
meas tran charge integ i(vsupply) from=820n to=1220n > /dev/null

* Keep the worst of each interval
compose phase_edges values clkrise4 p1fall4 p1efall4 p2rise4 clkrise5 p1fall5 p1efall5 p2rise5 p2fall4 p1rise4 p1erise4 p2fall5 p1rise5 p1erise5
if vecmin(phase_edges) > 0
  compose rise_gaps values p2rise4-p1fall4 p2rise4-p1efall4 p2rise5-p1fall5 p2rise5-p1efall5
  compose fall_gaps values p1rise4-p2fall4 p1erise4-p2fall4 p1rise5-p2fall5 p1erise5-p2fall5
  compose leads values p1fall4-p1efall4 p1fall5-p1efall5
  compose delays values p2rise4-clkrise4 p2rise5-clkrise5
  let gap_rise = 1e9*vecmin(rise_gaps)
  let gap_fall = 1e9*vecmin(fall_gaps)
  let lead = 1e9*vecmin(leads)
  let delay = 1e9*vecmax(delays)
  echo "gap_rise_ns = $&gap_rise"
  echo "gap_fall_ns = $&gap_fall"
  echo "p1e_lead_ns = $&lead"
  echo "clk_to_p2_ns = $&delay"
else
  echo "phase edges missing, gaps and delays not printed"
end

compose sample_edges values clkfall4 psfall4 psoff4 psboff4 p2start4 p2bstart4 clkfall5 psfall5 psoff5 psboff5 p2start5 p2bstart5
if vecmin(sample_edges) > 0
  compose margins values p2start4-psoff4 p2start4-psboff4 p2bstart4-psoff4 p2bstart4-psboff4 p2start5-psoff5 p2start5-psboff5 p2bstart5-psoff5 p2bstart5-psboff5
  compose sample_delays values psfall4-clkfall4 psfall5-clkfall5
  let sample_margin = 1e9*vecmin(margins)
  let sample_delay = 1e9*vecmax(sample_delays)
  echo "sample_margin_ns = $&sample_margin"
  echo "sample_delay_ns = $&sample_delay"
else
  echo "sampling edges missing, sample_margin_ns and sample_delay_ns not printed"
end

if charge < 0
  let idd = -1e6*charge/400n
  echo "idd_ua = $&idd"
end
.endc

.end
