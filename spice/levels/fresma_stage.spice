* Fresma gain stage
.include fresma_network.spice

.subckt fresma_stage VDD VSS VIN VOUT VREF06 VREF09 IBN IBO P1 P1B P1E P1EB P2 P2B
XOPAMP VDD VSS VREF06 X VOUT IBN IBO P1 P1B fresma_opamp
XNETWORK VDD VSS VIN VOUT VREF09 X P1 P1B P1E P1EB P2 P2B fresma_network
.ends fresma_stage
