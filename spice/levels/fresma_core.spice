* Fresma core
.include fresma_stage.spice

.subckt fresma_core VDD VSS CLK FAST IBIAS VIN VOUT VREF06 VREF09 PS PSB
XSTAGE VDD VSS VIN VOUT VREF06 VREF09 IBN IBO P1 P1B P1E P1EB P2 P2B fresma_stage
XBIAS VDD VSS IBIAS FAST IBN IBO fresma_bias
XCLOCKS VDD VSS CLK P1 P1B P1E P1EB P2 P2B PS PSB fresma_clkgen

* Bias lines between the bank and the op-amp
CWIBN IBN VSS 5f $ wire estimate
CWIBO IBO VSS 5f $ wire estimate
.ends fresma_core
