* Fresma capacitor network

.subckt fresma_capnet L X F VSS

* Sampling capacitor Cs, two 1 pF units
* Draw each unit 22.21 um a side, because the kit model adds 0.15 um to w and l.
XCS1 X L sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCS2 X L sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Feedback capacitor Cf, one unit
XCF X F sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Edge dummies
XDL VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XDR VSS VSS sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Bottom plates to substrate
CL L VSS 26f $ wire estimate
CF F VSS 13f $ wire estimate

* Top-plate route
CX X VSS 50f $ wire estimate

.ends fresma_capnet
