* Fresma stage levels and clocks
* model/bench.py reads the .param lines of this file, so keep one plain number to each line.
.param vref06=0.6
.param vref09=0.9
.param fast_period=200n
.param slow_period=800n

* Output band of the settling rows, 0.1% of the 0.8 V step
.param settle_band=0.8m

* Ideal sampled output, 0.9 - 2 (VIN - 0.9)
.func ideal_out(vin) {vref09 - 2*(vin - vref09)}
