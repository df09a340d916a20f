* Testbench fragment that breaks the bench rules

* Load switch repeated by m=
Xloadsw vout hold lp2 lp2b vddload 0 fresma_tg m=4
Xloadcap hold 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=2

* m= on a continuation line
XSPLIT out next p2 p2b vdd 0 fresma_tg
+ m=2

* Auto-zero switch on the reset phase
XSAZ x az p1 p1b vdd 0 fresma_tg
XSIN vin l p2 p2b vdd 0 fresma_tg
