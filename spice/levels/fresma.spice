* Fresma top level
.include fresma_core.spice
.include fresma_ctrl.spice

.subckt fresma VDD VSS CLK SPEED RST_N IBIAS VIN VOUT VREF06 VREF09 READY PS PSB
XCORE VDD VSS CLK FAST IBIAS VIN VOUT VREF06 VREF09 PS PSB fresma_core
XCTRL VDD VSS CLK RST_N SPEED FAST READY fresma_ctrl

* Wires between the controller and the core
CWFAST FAST VSS 5f $ wire estimate
CWCLK CLK VSS 5f $ wire estimate
.ends fresma
