* Broken block for the netlist rules
.subckt broken A B VDD VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 ad=0.58 as=0.58
XT1 A B B VSS VDD VSS fresma_tg m=2
XC1 A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C1 A VSS 3f
C2 B VSS 2.4p
E1 A VSS B VSS 100
XU1 A B ideal_delay
.ends
