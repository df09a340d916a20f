* Stage cut open at the op-amp output
.include ../spice/levels/fresma_network.spice

* Hold the phases of one state: reset=1 for the reset loop, reset=0 for the amplify loop.
* The next stage keeps its cap and a DC path in both states, so the two loops see the same load when it is connected.
.subckt stage_loop supply fastsource ref06source ref09source inputsource opout out x reset=0
Rsupply supply vdd 1
Ibias 0 ibias 10u
Rbias ibias 0 10Meg
Rfast fastsource fast 1k
XBIAS vdd 0 ibias fast ibn ibo fresma_bias
Rref06 ref06source vref06 100
Rref09 ref09source vref09 100
Rinput inputsource vin 2k

* Hold the phases
Vp1 p1 0 {reset*vdd}
Vp1b p1b 0 {(1-reset)*vdd}
Vp1e p1e 0 {reset*vdd}
Vp1eb p1eb 0 {(1-reset)*vdd}
Vp2 p2 0 {(1-reset)*vdd}
Vp2b p2b 0 {reset*vdd}

* Place the op-amp and the stage's own network
XOPAMP vdd 0 vref06 x opout ibn ibo p1 p1b fresma_opamp
XNETWORK vdd 0 vin out vref09 x p1 p1b p1e p1eb p2 p2b fresma_network

* Add the next stage
XSNEXT out next p2 p2b vdd 0 fresma_tg
XCNEXT next 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
Rhold next 0 1e12
.ends stage_loop

