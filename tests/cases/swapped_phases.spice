* Capacitor network with its switches on the wrong phases
.subckt swapped VDD VSS VIN VOUT VREF09 X P1 P1B P1E P1EB P2 P2B
XCAPS L X F VSS fresma_capnet
XSIN VIN L P1 P1B VDD VSS fresma_tg
XSREF VREF09 L P1E P1EB VDD VSS fresma_tg
XSFR F VREF09 P1 P1B VDD VSS fresma_tg
XSFO F VOUT P2B P2 VDD VSS fresma_tg
XSAZ AZ X P1 P1B VDD VSS fresma_tg
XSAZD X X P1E P1EB VDD VSS fresma_tg
.ends
