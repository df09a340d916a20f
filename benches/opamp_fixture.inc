* Fresma op-amp fixture

* Supply and reference
Vdd vdd_src 0 {vdd}
Rdd vdd_src vdd 1
Vref06 vref06 0 {vref06}
Rref06 vref06 inp 100

* Bias current, as the bias bank sinks it in each mode
* Feed IBN and IBO from the testbench, so that the op-amp's own rows hold on the drawn op-amp alone.
Ibn ibn 0 {5u + 15u*speed}
Rbn ibn 0 10Meg
Ibo ibo 0 {6u + 18u*speed}
Rbo ibo 0 10Meg

* Op-amp, INN left to the testbench
* Hold the phase inputs in reset, with the reset-phase Miller cap switched in.
* In amplify NB floats, and the DC solution then fails at some crossings.
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Xdut vdd 0 inp inn out ibn ibo p1 p1b fresma_opamp
Cload out 0 2p
