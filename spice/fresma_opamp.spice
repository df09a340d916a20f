* Fresma two-stage op-amp
.subckt fresma_opamp VDD VSS INP INN OUT IBN

* Bias diode, 10 uA a finger at Vdsat near 0.12 V
XMB1 IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMB2 IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMB3 IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMB4 IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58

* Tail M5, 5x the diode so Vdsat stays at 0.12 V
XM5A TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=104 ad=30.16 as=30.16 pd=208.6 ps=208.6
XM5B TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=104 ad=30.16 as=30.16 pd=208.6 ps=208.6
XM5C TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=104 ad=30.16 as=30.16 pd=208.6 ps=208.6
XM5D TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=104 ad=30.16 as=30.16 pd=208.6 ps=208.6
XM5E TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=104 ad=30.16 as=30.16 pd=208.6 ps=208.6

* Input pair, 200 um2 a side for offset and gain
* Tie the pair's own n-well to TAIL, because a grounded well puts M5 in triode at ss_cold.
XM1A D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=50 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM1B D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=50 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM1C D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=50 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM1D D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=50 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM2A N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=50 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM2B N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=50 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM2C N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=50 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM2D N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=50 ad=14.5 as=14.5 pd=100.6 ps=100.6

* Mirror load, L of 1 um for gain
XM3A D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM3B D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM4A N1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM4B N1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Output load M6, L of 2 um for gain
XM6A OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6
XM6B OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6
XM6C OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6
XM6D OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6
XM6E OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6

* Common source M7, overdrive near 0.11 V
XM7A OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=31 ad=8.99 as=8.99 pd=62.58 ps=62.58
XM7B OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=31 ad=8.99 as=8.99 pd=62.58 ps=62.58
XM7C OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=31 ad=8.99 as=8.99 pd=62.58 ps=62.58
XM7D OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=31 ad=8.99 as=8.99 pd=62.58 ps=62.58

* Zero replica at a tenth of the output branch
* M9 copies M7 so that VR sits at the N1 level, and M11 then gives MZ its gate drive.
XM10 VZ IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=65 ad=18.85 as=18.85 pd=130.6 ps=130.6
XM11 VZ VZ VR VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM9 VR VR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=12.4 ad=3.596 as=3.596 pd=25.38 ps=25.38

* Nulling MOS, Rz near 3/gm7 for the reset loop
XMZ N1 VZ NC VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller cap, 2.6 pF
XCC1 NC OUT sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35
XCC2 NC OUT sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35

* Wiring
C1 TAIL VSS 5f $ wire estimate
C2 D1 VSS 3f $ wire estimate
C3 N1 VSS 5f $ wire estimate
C4 NC VSS 3f $ wire estimate
C5 VZ VSS 2f $ wire estimate
C6 VR VSS 2f $ wire estimate
.ends
