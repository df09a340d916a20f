* Fresma bias bank
.subckt fresma_bias VDD VSS IBIAS FAST IBN IBO

* Input diode
XMI IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Gate filter, 51 kOhm and 2 pF
* Keep the input diode's noise off IBN and IBO above about 1 MHz, because the op-amp copies it into its tail and load.
XRG IBIAS GF VSS sky130_fd_pr__res_xhigh_po_0p35 l=7
XCG1 GF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21
XCG2 GF VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21

* Slow-mode units, always on
* IBN 5 uA and IBO 6 uA from the 10 uA input, a quarter of their fast-mode currents.
XMN0 IBN GF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP0 IBO GF VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6 ad=1.74 as=1.74 pd=13.58 ps=13.58

* Fast-mode units
XMN1 IBN NFAST VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 IBN NFAST VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN3 IBN NFAST VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP1 IBO NFAST VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6 ad=1.74 as=1.74 pd=13.58 ps=13.58
XMP2 IBO NFAST VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6 ad=1.74 as=1.74 pd=13.58 ps=13.58
XMP3 IBO NFAST VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=6 ad=1.74 as=1.74 pd=13.58 ps=13.58

* Gate switch
* Switch the mirror gates rather than the drains, so that IBN keeps its full compliance.
XMG GF FAST NFAST VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP GF FASTB NFAST VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK NFAST FASTB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FAST inverter
XINP FASTB FAST VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINN FASTB FAST VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Wiring
C1 NFAST VSS 2f $ wire estimate
C2 FASTB VSS 1f $ wire estimate
.ends
