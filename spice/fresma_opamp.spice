* Fresma two-stage op-amp
.subckt fresma_opamp VDD VSS INP INN OUT IBN IBO P1 P1B

* Bias diode, 20 uA
* IBN drives only the tail and the replica, so 20 uA recovers it from the tail's kick within the settling window (E2).
XMBA IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMBB IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58

* Tail M5, 300 uA
* L 1 um for output resistance, and wide enough to stay saturated at sf and ss, 1.7 V, 0 C with the pair's well on VDD (R1, E1).
XM5A TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=156 ad=45.24 as=45.24 pd=312.58 ps=312.58
XM5B TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=156 ad=45.24 as=45.24 pd=312.58 ps=312.58
XM5C TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=156 ad=45.24 as=45.24 pd=312.58 ps=312.58
XM5D TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=156 ad=45.24 as=45.24 pd=312.58 ps=312.58
XM5E TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=156 ad=45.24 as=45.24 pd=312.58 ps=312.58

* Input pair, 150 um2 a side
* Area for the offset sigma (R2). The n-well sits on VDD, because the body effect lifts TAIL and keeps the pair
* 100 mV out of triode at fs, 1.7 V, 70 C, where a well on TAIL left it 4 to 5 mV in triode (E1).
XM1A D1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM1B D1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM1C D1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM1D D1 INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2A N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2B N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2C N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2D N1 INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=37.5 ad=10.875 as=10.875 pd=75.58 ps=75.58

* Mirror load
* lvt at L 3 um, for the largest overdrive the pair's Vsd allows at fs, 1.7 V, 70 C, because its noise is the op-amp's largest.
XM3A D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3B D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4A N1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4B N1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=3 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Output load M6, 540 uA
* On its own line IBO, so that the output step no longer kicks the tail's bias (E2). W sets the headroom at 1.3 V
* output, which holds the gain at fs, 1.7 V, 70 C, and L 2 um its output resistance.
XM6A OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6B OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6C OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6D OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6E OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6F OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6G OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6H OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58

* Output bias diode, 24 uA
* Same L as M6, so that the 22.5 to 1 copy tracks over corners.
XMOA IBO IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=26.7 ad=7.743 as=7.743 pd=54.0 ps=54.0
XMOB IBO IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=26.7 ad=7.743 as=7.743 pd=54.0 ps=54.0

* Common source M7
* Wide at L 1 um, so that its gm puts the second pole above both loops' crossovers at 540 uA.
XM7A OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=74.4 ad=21.576 as=21.576 pd=149.38 ps=149.38
XM7B OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=74.4 ad=21.576 as=21.576 pd=149.38 ps=149.38
XM7C OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=74.4 ad=21.576 as=21.576 pd=149.38 ps=149.38
XM7D OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=74.4 ad=21.576 as=21.576 pd=149.38 ps=149.38

* Zero replica, 18.75 uA
* M9 runs at M7's current density, so that VR sits at the N1 level and M11 then gives MZ its gate drive.
* M11 is wide to keep VZ low enough for M10 to stay saturated at fs, 1.7 V, 0 C.
XM10 VZ IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=48.75 ad=14.1375 as=14.1375 pd=98.08 ps=98.08
XM11 VZ VZ VR VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=3.75 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XM9 VR VR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=9.3 ad=2.697 as=2.697 pd=19.18 ps=19.18

* Nulling MOS
* lvt, because a standard NMOS needs more gate than the replica can give at ss, 1.7 V, 0 C (R4). Its W and L
* set Rz for the reset loop's margin at ff_cold (R5).
XMZ N1 VZ NC VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Miller cap Cc_a, 1.5 pF in both phases
* The amplify loop's compensation, small for fast settling at ss_hot (D1).
XCCA NC OUT sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22
XCCB NC OUT sky130_fd_pr__cap_mim_m3_1 W=19.22 L=19.22

* Reset-phase Miller cap Cc_b, 7.8 pF
* Switch Cc_b in only while P1 is high, so that the unity-gain reset loop is compensated
* without slowing the amplify loop. NB floats on Cc_b in the amplify phase.
XCRA NC NB sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35
XCRB NC NB sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35
XCRC NC NB sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35
XCRD NC NB sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35
XCRE NC NB sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35
XCRF NC NB sky130_fd_pr__cap_mim_m3_1 W=25.35 L=25.35
XMSN NB P1 OUT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP NB P1B OUT VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
