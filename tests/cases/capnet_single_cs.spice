* Capacitor network with a single unit of Cs
.subckt fresma_capnet L X F VSS
XCS1 X L sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XCF X F sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
XDL VSS VSS sky130_fd_pr__cap_mim_m3_1 w=17.17 l=17.17
CX X VSS 50f
.ends
