* Fresma core fixture
.include ../spice/levels/fresma_core.spice

* Supplies
Vsup vsup 0 {vdd}
Rsup vsup vdd 1

* References and bias
Vref06 ref06 0 {vref06}
Rref06 ref06 vref06 100
Vref09 ref09 0 {vref09}
Rref09 ref09 vref09 100
Ibias 0 ibias 10u
Rbias ibias 0 10Meg
Vfast fastsrc 0 {speed*vdd}
Rfast fastsrc fast 1k

* Clock and input impedances
* The testbench drives clksrc and vinsrc with its own sequence.
Rclk clksrc clk 50
Rin vinsrc vin 2k

* Device under test
Xcore vdd 0 clk fast ibias vin vout vref06 vref09 ps psb fresma_core

* Next stage, sampling on the core's own PS and PSB
Xloadsw vout hold ps psb vdd 0 fresma_tg
Xloadcap hold 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
