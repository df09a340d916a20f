* Fresma top-level fixture
.include ../spice/levels/fresma.spice

* Source impedances
* The testbench drives vsup, ref06, ref09, clksrc, vinsrc, speedsrc and rstsrc with its own sequence.
Rsup vsup vdd 1
Rref06 ref06 vref06 100
Rref09 ref09 vref09 100
Ibias 0 ibias 10u
Rbias ibias 0 10Meg
Rclk clksrc clk 50
Rin vinsrc vin 2k
Rspeed speedsrc speed 1k
Rrst rstsrc rst_n 1k

* Device under test
Xtop vdd 0 clk speed rst_n ibias vin vout vref06 vref09 ready ps psb fresma

* Next stage, sampling on PS and PSB
Xloadsw vout hold ps psb vdd 0 fresma_tg
Xloadcap hold 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* ADC input on READY
Xreadyload ready 0 0 vdd vdd readyb sky130_fd_sc_hd__inv_1
