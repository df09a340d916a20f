* Clock generator timing

* Drive the supply and the 5 MHz clock
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Vclock clocksource 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
Rclock clocksource clk 50

XCLKGEN vdd 0 clk p1 p1b p1e p1eb p2 p2b fresma_clkgen

* Load each phase with its own switches, channels at mid-range
Vmid mid 0 0.9
XSREF mid mid p1 p1b vdd 0 fresma_tg
XSFR mid mid p1 p1b vdd 0 fresma_tg
XSAZ1 mid mid p1e p1eb vdd 0 fresma_tg
XSAZ2 mid mid p1e p1eb vdd 0 fresma_tg
XSIN mid mid p2 p2b vdd 0 fresma_tg
XSFO1 mid mid p2 p2b vdd 0 fresma_tg
XSFO2 mid mid p2 p2b vdd 0 fresma_tg
XSNEXT mid mid p2 p2b vdd 0 fresma_tg

.control
set num_threads=1
save v(supply) v(clk) v(p1) v(p1e) v(p2) i(vsupply)
tran 20p 1220n 0 20p
let half = 0.5*v(supply)[0]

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

* Keep the worst of each interval
compose rise_gaps values p2rise4-p1fall4 p2rise4-p1efall4 p2rise5-p1fall5 p2rise5-p1efall5
compose fall_gaps values p1rise4-p2fall4 p1erise4-p2fall4 p1rise5-p2fall5 p1erise5-p2fall5
compose leads values p1fall4-p1efall4 p1fall5-p1efall5
compose delays values p2rise4-clkrise4 p2rise5-clkrise5
let gap_rise = 1e9*vecmin(rise_gaps)
let gap_fall = 1e9*vecmin(fall_gaps)
let lead = 1e9*vecmin(leads)
let delay = 1e9*vecmax(delays)

* Average the supply current over the last two periods
meas tran charge integ i(vsupply) from=820n to=1220n > /dev/null
let idd = -1e6*charge/400n

echo "gap_rise_ns = $&gap_rise"
echo "gap_fall_ns = $&gap_fall"
echo "p1e_lead_ns = $&lead"
echo "clk_to_p2_ns = $&delay"
echo "idd_ua = $&idd"
.endc

.end
