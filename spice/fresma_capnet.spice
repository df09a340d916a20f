* Fresma capacitor network

.subckt fresma_capnet L X F VSS

* Sampling capacitor Cs, two 0.6 pF units
* Draw each unit 17.17 um a side, because the kit model adds 0.15 um to w and l.
XCS1 X L sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCS2 X L sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* Feedback capacitor Cf, one unit
XCF X F sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* Edge dummies
XDL VSS VSS sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XDR VSS VSS sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17

* Bottom plates to substrate
CL L VSS 26f $ wire estimate
CF F VSS 13f $ wire estimate

* Top-plate route
CX X VSS 50f $ wire estimate

.ends fresma_capnet
