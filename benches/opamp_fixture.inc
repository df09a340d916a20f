* Fresma op-amp fixture

* Supply, bias and mode
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Ibias 0 ibias 10u
Rbias ibias 0 10Meg
Vfast fast_src 0 {speed*vdd}
Rfast fast_src fast 1k
Vref06 vref06 0 0.6
Rref06 vref06 inp 100

* Op-amp on its bias bank, INN left to the testbench
* Hold the phase inputs in reset, with the reset-phase Miller cap switched in.
* In amplify NB floats, and the DC solution then fails at some crossings.
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Xbias vdd 0 ibias fast ibn fresma_bias
Xdut vdd 0 inp inn out ibn p1 p1b fresma_opamp
Cload out 0 2p
