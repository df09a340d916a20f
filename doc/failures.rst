Design failures
===============

Each entry is a failure met while the first circuit was designed at tt, with its cause and the fix. Unless an entry names another run, its figures come from ``signoff sim`` runs of the named bench at the named corner, made on the schematic netlists while the block was being sized, so they describe the circuit of that moment and not the final one.

Op-amp and bias bank
--------------------

Low DC gain
   The first op-amp gave 56 dB at tt (bench opamp_gain). The lvt input pair at L 0.5 um has a gds of about 16 uS at 20 uA a finger, and M7 at L 0.5 um was as short. The pair, M3/M4 and M7 went to L 1 um and M6 to L 2 um, which gave 70.6 dB in fast mode.

Input pair short of its gm
   In these models the gm/Id of the lvt pair stops rising near 13.7, so the planned 1.36 mS cannot be had at 75 uA a side. The tail current went from 150 to 200 uA in fast mode (50 uA slow), which gives 1.21 mS at tt.

Reset-loop margin lost with the longer M6
   After M6 went to L 2 um, the reset loop had 44 deg at tt in fast mode in a scratch unity-gain deck, because the output capacitance grew, gm7 fell and Rz was only about 1.3/gm7. A higher Rz brought tt to 60 deg but left ff_cold at 51 deg. MZ at W 10 um and Cc at 2.6 pF gave 59 deg at ff_cold. Rz now sits near 3.3/gm7 in fast mode and 2.75/gm7 in slow mode.

Gain bench locked on a false solution
   The servo of opamp_gain first printed -132 dB, because the unbounded servo also solved with INN near -500 V. The servo output is now clamped to 0.4 to 0.8 V with a tanh.

Wire estimates read as parameters
   ngspice rejected `C ... 2f wire estimate`, reading the words as a parameter. The comments are now written after a `$`.

Settling at ss_hot
   The settle_fast row gives 84.41 ns at ss_hot against 80 ns (``signoff run`` at commit c084377). The amplify-phase slew is about 40 V/us against the 60 V/us budget, and the linear tail has a time constant of about 9 ns at tt and 12 ns at ss_hot against 6.3 and 8.2 ns. The large input pair (200 um2 a side) adds input capacitance on X and lowers beta. Stage changes barely help: trial runs of settle_fast at ss_hot, made before a duplicated 10 fF wire estimate on X was removed and starting from 84.65 ns, gave 84.3 ns with four S_fo units and 82.8 ns with two S_in units, so the fix belongs in the op-amp. This is still open and stands in signoff/pending.

Overshoot after slewing in slow mode
   In slow mode the output overshoots by about 260 mV after the 0.6 to 1.3 V slew (``signoff sim signoff/fresma.toml settle_fast --corner tt --at speed=0`` at commit fe0a872, output 1.562 V at 100 ns against 1.305 V final). The slow-mode step still settles within 320 ns at every corner (276.7 ns worst, at ss_cold, in the ``signoff run`` at commit c084377), so no row fails, but the overshoot lengthens settle_slow. The likely cause is the large slow-mode Rz, which lets the first-stage output run to the rail while the tail current slews Cc. This has not been examined further and is open.

Switch and clock generator
--------------------------

Switch unit too small
   A unit of W 2 to 3 um (NMOS) and 8 um (PMOS) gave 1.9 to 2.1 kOhm at ss_cold (bench switch_ron), against 1 kOhm. The worst point is near 0.85 V, where the NMOS has faded and the lvt PMOS has not yet taken over, not at the ends of the range. The unit went to NMOS W 4 um and PMOS W 20 um, which gives 834 Ohm at ss_cold.

Non-overlap gaps too short
   The first generator had two inverters in each delay and gave gaps of 0.32 and 0.29 ns at tt (bench clocks). Each delay now has four stages at L 1 um.

CLK to P2 too long
   With the delays acting on both edges, both gap delays sat in the CLK to P2 path, which gave 4.62 ns at tt and 5.75 ns at ss_cold. Only the rising edge of each phase is delayed now (a NAND of the delayed and the undelayed signal), which gives 3.94 ns at tt.

P1E lead short
   P1E led P1 by 0.80 ns at tt with L 0.5 um lead stages. At L 0.62 um it leads by 1.08 ns.

Benches
-------

Measures read as figures
   A `meas` in the control part prints `name = value`, which sign-off reads as a figure. Every such measure now writes to /dev/null.

Settling time moved with the time step
   With the default reltol, settle_ns moved by about 0.6 ns with the step cap. reltol of 1e-4 with a cap of a 200th of the period brings it within 0.1 to 0.4 ns of a run with a fixed step of 0.05 ns.

Loop level read from the AC plot
   The loop benches first read the output level from the AC plot, which gave the AC magnitude (73 V). Each sweep now has an `op` before it.
