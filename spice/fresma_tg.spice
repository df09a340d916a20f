* Fresma transmission gate

.subckt fresma_tg A B EN ENB VDD VSS

* NMOS half
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS half, wide for the 0.85 V crossover
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends fresma_tg
