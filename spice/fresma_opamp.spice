* Fresma two-stage op-amp
.subckt fresma_opamp VDD VSS INP INN OUT IBN P1 P1B

* Bias diode
* Run 80 uA through it in fast mode, so that IBN recovers within the settling window from the kick
* that the output step couples in through M6's gates.
XMBA IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMBB IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMBC IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMBD IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMBE IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMBF IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMBG IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMBH IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58

* Tail M5, 200 uA
XM5A TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=104 ad=30.16 as=30.16 pd=208.6 ps=208.6
XM5B TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=104 ad=30.16 as=30.16 pd=208.6 ps=208.6
XM5C TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=104 ad=30.16 as=30.16 pd=208.6 ps=208.6
XM5D TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=104 ad=30.16 as=30.16 pd=208.6 ps=208.6
XM5E TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=104 ad=30.16 as=30.16 pd=208.6 ps=208.6

* Input pair, 100 um2 a side
* Tie the pair's own n-well to TAIL, because a well on VDD puts M5 in triode at ss_cold.
XM1A D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1B D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1C D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1D D1 INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2A N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2B N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2C N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM2D N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt L=1 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Mirror load
XM3A D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM3B D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM4A N1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM4B N1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=25 ad=7.25 as=7.25 pd=50.58 ps=50.58

* Output load M6, 360 uA
XM6A OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6
XM6B OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6
XM6C OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6
XM6D OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6
XM6E OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6
XM6F OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6
XM6G OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6
XM6H OUT IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=260 ad=75.4 as=75.4 pd=520.6 ps=520.6

* Common source M7
XM7A OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=49.6 ad=14.38 as=14.38 pd=99.78 ps=99.78
XM7B OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=49.6 ad=14.38 as=14.38 pd=99.78 ps=99.78
XM7C OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=49.6 ad=14.38 as=14.38 pd=99.78 ps=99.78
XM7D OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=49.6 ad=14.38 as=14.38 pd=99.78 ps=99.78

* Zero replica at 25 uA
* M9 copies M7 so that VR sits at the N1 level, and M11 then gives MZ its gate drive.
* M11 is wide to keep VZ low enough for M10 to stay saturated at fs, 1.7 V, 0 C.
XM10 VZ IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=65 ad=18.85 as=18.85 pd=130.6 ps=130.6
XM11 VZ VZ VR VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM9 VR VR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=12.4 ad=3.596 as=3.596 pd=25.38 ps=25.38

* Nulling MOS
XMZ N1 VZ NC VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Miller cap Cc_a, 1.2 pF in both phases
XCCA NC OUT sky130_fd_pr__cap_mim_m3_1 W=17.1 L=17.1
XCCB NC OUT sky130_fd_pr__cap_mim_m3_1 W=17.1 L=17.1

* Reset-phase Miller cap Cc_b, 5.2 pF
* Switch Cc_b in only while P1 is high, so that the unity-gain reset loop is compensated
* without slowing the amplify loop. NB floats on Cc_b in the amplify phase.
XCRA NC NB sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35
XCRB NC NB sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35
XCRC NC NB sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35
XCRD NC NB sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35
XMSN NB P1 OUT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP NB P1B OUT VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
