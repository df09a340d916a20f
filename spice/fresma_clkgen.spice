* Fresma clock generator

.subckt fresma_clkgen VDD VSS CLK P1 P1B P1E P1EB P2 P2B PS PSB

* Input buffer
XMBUF1N clkbar CLK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBUF1P clkbar CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMBUF2N clkbuf clkbar VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBUF2P clkbuf clkbar VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Reset-side NOR
XMNORA1N reset0 clkbuf VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNORA2N reset0 P2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNORA1P resetpull clkbuf VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNORA2P reset0 P2 resetpull VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* Amplify-side NOR
XMNORB1N amplify0 clkbar VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNORB2N amplify0 P1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNORB1P amplifypull clkbar VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMNORB2P amplify0 P1 amplifypull VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* Reset-side gap delay, 2.3 ns gap at tt
* Gate the delayed copy with the undelayed one, so that only the rising edge waits and the gap does not add to CLK to P2.
* Four stages at L 1 um, because two minimum inverters gave gaps near 0.3 ns (R9).
XMDLYA1N reset1 reset0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDLYA1P reset1 reset0 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDLYA2N reset2 reset1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDLYA2P reset2 reset1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDLYA3N reset3 reset2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDLYA3P reset3 reset2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDLYA4N resetlate reset3 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDLYA4P resetlate reset3 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGATEA1N resetstack reset0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGATEA2N resetgate resetlate resetstack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGATEA1P resetgate reset0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGATEA2P resetgate resetlate VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGATEA3N early resetgate VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMGATEA3P early resetgate VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Amplify-side gap delay
XMDLYB1N amplify1 amplify0 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDLYB1P amplify1 amplify0 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDLYB2N amplify2 amplify1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDLYB2P amplify2 amplify1 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDLYB3N amplify3 amplify2 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDLYB3P amplify3 amplify2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMDLYB4N amplifylate amplify3 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDLYB4P amplifylate amplify3 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGATEB1N amplifystack amplify0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGATEB2N amplifygate amplifylate amplifystack VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGATEB1P amplifygate amplify0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGATEB2P amplifygate amplifylate VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMGATEB3N amplify amplifygate VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMGATEB3P amplify amplifygate VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P1E lead delay, about 1 ns at tt
XMLEAD1N late1 early VSS VSS sky130_fd_pr__nfet_01v8 L=0.62 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLEAD1P late1 early VDD VDD sky130_fd_pr__pfet_01v8 L=0.62 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLEAD2N late2 late1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.62 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLEAD2P late2 late1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.62 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLEAD3N late3 late2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.62 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLEAD3P late3 late2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.62 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLEAD4N late late3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.62 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLEAD4P late late3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.62 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* P1 gate, falling after the lead delay
XMHOLD1N holdbar early VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHOLD2N holdbar late VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHOLD1P holdpull early VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMHOLD2P holdbar late holdpull VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMHOLD3N hold holdbar VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMHOLD3P hold holdbar VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P1E drivers
XMP1EBN P1EB early VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1EBP P1EB early VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1EPREN earlybar early VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1EPREP earlybar early VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP1EN P1E earlybar VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1EP P1E earlybar VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P1 drivers
XMP1BN P1B hold VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1BP P1B hold VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1PREN holdinv hold VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1PREP holdinv hold VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP1N P1 holdinv VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1P P1 holdinv VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Sampling phase for the next stage
* PS rises through the amplify gate like P2, and falls straight from clkbar on the shortest path.
XMPSNOR1N sample clkbar VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSNOR2N sample amplifygate VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSNOR1P samplepull clkbar VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMPSNOR2P sample amplifygate samplepull VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* PS driver
XMPSPREN sampleinv sample VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSPREP sampleinv sample VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPSN PS sampleinv VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSP PS sampleinv VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PSB driver
* Take PSB from PS, so that the wide PMOS of the next stage opens after its NMOS and its charge lands after the sampling instant.
XMPSBN PSB PS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPSBP PSB PS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* P2 fall delay, started by PS
* S_in and S_fo must open only after the next stage's switch is off, because their charge moves VOUT.
* Keep the first stage small to load PS lightly. The delay leaves about 0.7 ns at tt from the end of the PSB edge to the start of the P2 edge.
XMSDLY1N sampled1 PS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDLY1P sampled1 PS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSDLY2N sampled2 sampled1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.62 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSDLY2P sampled2 sampled1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.62 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSDLY3N sampled3 sampled2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.62 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSDLY3P sampled3 sampled2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.62 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSDLY4N sampledlate sampled3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.62 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSDLY4P sampledlate sampled3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.62 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* P2 gate
XMP2PREN amplifyinv amplify VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2PRE2N amplifyinv sampledlate VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2PREP amplifyinvpull amplify VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMP2PRE2P amplifyinv sampledlate amplifyinvpull VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3.36 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XMP2BPREN amplifybuf amplifyinv VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP2BPREP amplifybuf amplifyinv VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* P2 drivers
XMP2BN P2B amplifybuf VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2BP P2B amplifybuf VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2N P2 amplifyinv VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2P P2 amplifyinv VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Internal nets
CW1 clkbar VSS 2f $ wire estimate
CW2 clkbuf VSS 2f $ wire estimate
CW3 reset0 VSS 2f $ wire estimate
CW4 resetpull VSS 1f $ wire estimate
CW5 amplify0 VSS 2f $ wire estimate
CW6 amplifypull VSS 1f $ wire estimate
CW7 reset1 VSS 2f $ wire estimate
CW8 reset2 VSS 1f $ wire estimate
CW9 reset3 VSS 1f $ wire estimate
CW10 resetlate VSS 1f $ wire estimate
CW11 resetgate VSS 1f $ wire estimate
CW12 resetstack VSS 1f $ wire estimate
CW13 amplify1 VSS 2f $ wire estimate
CW14 amplify2 VSS 1f $ wire estimate
CW15 amplify3 VSS 1f $ wire estimate
CW16 amplifylate VSS 1f $ wire estimate
CW17 amplifygate VSS 1f $ wire estimate
CW18 amplifystack VSS 1f $ wire estimate
CW19 early VSS 3f $ wire estimate
CW20 late1 VSS 1f $ wire estimate
CW21 late2 VSS 1f $ wire estimate
CW22 late3 VSS 1f $ wire estimate
CW23 late VSS 1f $ wire estimate
CW24 holdbar VSS 2f $ wire estimate
CW25 holdpull VSS 1f $ wire estimate
CW26 hold VSS 2f $ wire estimate
CW27 earlybar VSS 1f $ wire estimate
CW28 holdinv VSS 1f $ wire estimate
CW29 amplify VSS 3f $ wire estimate
CW30 amplifyinv VSS 1f $ wire estimate
CW37 sample VSS 3f $ wire estimate
CW38 samplepull VSS 1f $ wire estimate
CW39 sampleinv VSS 1f $ wire estimate
CW40 sampled1 VSS 1f $ wire estimate
CW41 sampled2 VSS 1f $ wire estimate
CW42 sampled3 VSS 1f $ wire estimate
CW43 sampledlate VSS 1f $ wire estimate
CW44 amplifyinvpull VSS 1f $ wire estimate
CW45 amplifybuf VSS 1f $ wire estimate

* Phase routes across the stage
CW31 P1 VSS 10f $ wire estimate
CW32 P1B VSS 10f $ wire estimate
CW33 P1E VSS 10f $ wire estimate
CW34 P1EB VSS 10f $ wire estimate
CW35 P2 VSS 15f $ wire estimate
CW36 P2B VSS 15f $ wire estimate

* Sampling phase route to the next stage
CW46 PS VSS 15f $ wire estimate
CW47 PSB VSS 15f $ wire estimate

.ends fresma_clkgen
