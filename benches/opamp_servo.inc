* Fresma op-amp output servo
* OUT drives INN through two series sources, a unity-gain loop with a single solution.
* Vtrim cancels the op-amp's input level at mid-range and Vsweep moves the output from there.
Vtrim out trimmed {vref09 - vref06}
Vsweep trimmed inn 0

* Start every operating point with INN held at VREF06
* In HSPICE mode ngspice solves each DC point from a cold start, where the closed loop falls back to gmin stepping.
* Held INN pins OUT through the servo, so the first Newton phase solves an open, well-conditioned op-amp.
.nodeset v(inn)={vref06}

.csparam vref09={vref09}
