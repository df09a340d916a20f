* Fresma two-stage op-amp
.subckt fresma_opamp VDD VSS INP INN OUT IBN IBO P1 P1B

* Bias diode
* Run 120 uA through it in fast mode, so that IBN recovers within the settling window from the kick
* that the output step couples in through M6's gates.
XMBA IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMBB IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMBC IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58
XMBD IBN IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=26 ad=7.54 as=7.54 pd=52.58 ps=52.58

* Tail M5, 300 uA
XM5A TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=156 ad=45.24 as=45.24 pd=312.58 ps=312.58
XM5B TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=156 ad=45.24 as=45.24 pd=312.58 ps=312.58
XM5C TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=156 ad=45.24 as=45.24 pd=312.58 ps=312.58
XM5D TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=156 ad=45.24 as=45.24 pd=312.58 ps=312.58
XM5E TAIL IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=156 ad=45.24 as=45.24 pd=312.58 ps=312.58

* Input pair, 150 um2 a side
* Tie the pair's own n-well to TAIL, because a well on VDD puts M5 in triode at ss_cold.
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

* Output load M6, 540 uA, on its own line
XM6A OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6B OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6C OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6D OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6E OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58
XM6F OUT IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=150 ad=43.5 as=43.5 pd=300.58 ps=300.58

* Output bias diode, 36 uA
XMOA IBO IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMOB IBO IBO VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=30 ad=8.7 as=8.7 pd=60.58 ps=60.58


* Common source M7
XM7A OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=74.4 ad=21.576 as=21.576 pd=149.38 ps=149.38
XM7B OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=74.4 ad=21.576 as=21.576 pd=149.38 ps=149.38
XM7C OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=74.4 ad=21.576 as=21.576 pd=149.38 ps=149.38
XM7D OUT N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=74.4 ad=21.576 as=21.576 pd=149.38 ps=149.38

* Zero replica at 37.5 uA
* M9 copies M7 so that VR sits at the N1 level, and M11 then gives MZ its gate drive.
* M11 is wide to keep VZ low enough for M10 to stay saturated at fs, 1.7 V, 0 C.
XM10 VZ IBN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=97.5 ad=28.275 as=28.275 pd=195.58 ps=195.58
XM11 VZ VZ VR VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=7.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM9 VR VR VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=18.6 ad=5.394 as=5.394 pd=37.78 ps=37.78

* Nulling MOS
XMZ N1 VZ NC VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* Miller cap Cc_a, 1.5 pF in both phases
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
