* Fresma capacitor network and switches

.subckt fresma_network VDD VSS VIN VOUT VREF09 X P1 P1B P1E P1EB P2 P2B

* Capacitors
XCAPS L X F VSS fresma_capnet

* Input side
XSIN VIN L P2 P2B VDD VSS fresma_tg
XSREF VREF09 L P1 P1B VDD VSS fresma_tg

* Feedback side, S_fo doubled inside the amplify loop
XSFR F VREF09 P1 P1B VDD VSS fresma_tg
XSFO1 F VOUT P2 P2B VDD VSS fresma_tg
XSFO2 F VOUT P2 P2B VDD VSS fresma_tg

* Auto-zero, doubled for 300 Ohm at 0.6 V
XSAZ1 X AZ P1E P1EB VDD VSS fresma_tg
XSAZ2 X AZ P1E P1EB VDD VSS fresma_tg

* Auto-zero dummy, shorted on X and driven in antiphase
* It takes back about the half of S_az's channel charge that lands on X, which the lvt PMOS makes large at fs.
XSAZD X X P1EB P1E VDD VSS fresma_tg

* Auto-zero filter, 3.4 kOhm
* Band-limit the op-amp's noise with C_X before S_az freezes it on X.
XRAZ VOUT AZ VSS sky130_fd_pr__res_high_po_0p35 l=2

* Stage routing
CWL L VSS 5f $ wire estimate
CWF F VSS 5f $ wire estimate
CWOUT VOUT VSS 10f $ wire estimate
.ends fresma_network
