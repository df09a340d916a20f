Design failures
===============

Fresma reached its present circuit through the failures below. Each gives what was seen, its cause, and the fix or the reason it is still open, so that you can tell why a size or a bench line is the way it is before you change it. Unless an entry names another run, its figures come from ``signoff sim`` runs of the named testbench at the named corner on the schematic netlists, made while the block was being sized, so they describe the circuit of that moment and not the final one.

Op-amp and bias bank
--------------------

Low DC gain
   The first op-amp gave 56 dB at tt (bench opamp_gain). The lvt input pair at L 0.5 um has a gds of about 16 uS at 20 uA a finger, and M7 at L 0.5 um was as short. The pair, M3/M4 and M7 went to L 1 um and M6 to L 2 um, which gave 70.6 dB in fast mode.

Input pair short of its gm
   In these models the gm/Id of the lvt pair stops rising near 13.7, so the planned 1.36 mS cannot be had at 75 uA a side. The tail current went from 150 to 200 uA in fast mode (50 uA slow), which gives 1.21 mS at tt.

Reset-loop margin lost with the longer M6
   After M6 went to L 2 um, the reset loop had 44 deg at tt in fast mode in a scratch unity-gain deck, because the output capacitance grew, gm7 fell and Rz was only about 1.3/gm7. A higher Rz brought tt to 60 deg but left ff_cold at 51 deg. MZ at W 10 um and Cc at 2.6 pF gave 59 deg at ff_cold. Rz now sits near 3.3/gm7 in fast mode and 2.75/gm7 in slow mode.

Gain bench locked on a false solution
   The servo of opamp_gain first printed -132 dB, because the unbounded servo also solved with INN near -500 V. The servo output was then clamped to 0.4 to 0.8 V with a tanh. That servo fell back to gmin stepping at every point of the sweep, and the bench now closes the op-amp in unity gain through two series sources instead (entry Gain testbench solved by gmin stepping at every point, below).

Wire estimates read as parameters
   ngspice rejected `C ... 2f wire estimate`, reading the words as a parameter. The comments are now written after a `$`.

Settling at ss_hot and the phase-switched Miller capacitor
   The first op-amp settled in 84 to 90 ns at ss_hot and at the fs crossings with high capacitors, with one Miller capacitor of 2.6 pF set by the reset loop. The attempts below were trial runs of ``signoff sim`` on scratch copies of the netlists (settle_fast, reset_pm and opamp_gain at tt, ss_hot, ff_cold and fs at 1.7 V, 70 C with high capacitors), made while this step was in progress. Each describes the circuit of that moment.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Worst settle_fast
        - Worst pm_reset
        - Gain at fs, 1.7 V, 70 C, fast
        - Outcome
      * - M3, M4 and M7 as nfet_01v8_lvt
        - 83.9 ns
        - 69.1 deg
        - 63.9 dB
        - rejected, gain at tt fell to 66.7 dB because the lvt NMOS has about 1.8 times the output conductance
      * - pair 4 x 25/1 a side, Cc 1.6 pF
        - 61.9 ns
        - 54.5 deg
        - 63.3 dB
        - rejected, reset margin
      * - as above with the second stage at 360 uA
        - 66.0 ns
        - 59.1 deg
        - 63.4 dB
        - rejected, reset margin and no speed margin
      * - M6 at L 1 um
        - 71.3 ns
        - 68.7 deg
        - 59.0 dB
        - rejected, gain
      * - mirror and M7 twice as wide
        - 57.6 ns
        - 37.2 deg
        - not run
        - rejected, the N1 capacitance broke the reset loop
      * - Cc_a 1.2 pF in both phases, Cc_b 1.6 to 5.2 pF switched in by P1
        - 51.7 ns
        - 85.1 deg
        - 63.4 dB
        - kept, the two loops are decoupled
      * - M7 as nfet_01v8_lvt at L 1.5 to 2 um
        - 76 to 97 ns
        - 62.2 deg
        - 65.6 to 67.4 dB
        - rejected, a slow tail from the bias line (see below)

Op-amp gain at the fs crossings
   The lvt PMOS threshold falls to about 0.23 V at fs, 1.7 V, 70 C, so the pair's Vsd (VREF06 plus its Vsg, less M7's Vgs) shrinks and its output conductance triples. The fast-mode gain stays near 63.6 dB there against 66 dB. The attempts in the table above and a longer M6 (L 2.5 to 3 um, about 1 dB) did not close it without losing settling. The op-amp resized for the noise row gives 63.05 dB there (``make crossings`` at commit 334a70c). Its lvt mirror at L 3 um takes the largest overdrive that the pair's Vsd allows, and at L 4 um the gain fell to 61.0 dB and the settling at that crossing to 103 ns. It stood in signoff/pending until the fix below.

   Closed by moving the pair's n-well from TAIL to VDD. The body effect raises the pair's threshold, so its Vsg lifts TAIL and the pair's Vsd grows by about as much as M5's falls. On the schematic at commit 41ea54d the pair's Vsd minus abs(Vdsat) was -3.8 mV at fs, 1.7 V, 70 C (bench opamp_op). With the well on VDD alone (a scratch copy, ``signoff sim`` of opamp_op and opamp_gain at the five corners and the fifteen crossings, schematic netlists) it was 120.6 mV at its worst crossing, M5 kept 133 mV at sf, 1.7 V, 0 C, and the gain was 69.0 dB or more at every crossing in both modes. M6's own bias line (the next entry) then set the gain at 1.3 V output, which is where the fs crossings now have their least.

M6 on the tail's bias line
   M6 (8 x 390/2 um for 540 uA) shared IBN with the bias diode, M5 and the replica, so it ran at their current density: 20.3 pF of gate on IBN and 134.7 fF from OUT to IBN on the extracted op-amp, and a 120 uA bias diode only to recover IBN from the output step. M6 moved to a line of its own, IBO, with its own diode and its own units in the bias bank, at about three times the current density. The attempts were ``signoff sim`` runs on the schematic netlists with the crossing corners (settle_fast, settle_slow, opamp_op and opamp_gain at the five corners and the fifteen crossings unless fewer are named), with the well on VDD throughout:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Figures
        - Outcome
      * - commit 41ea54d, M6 on IBN, for reference
        - settle_fast 50.07 ns at tt, 63.35 ns at ss_hot, 62.51 ns at fs, 1.7 V, 70 C; 1.028 mA at tt
        - the base
      * - M6 6 x 150/2 um on IBO with a 36 uA diode, IBN diode 40 uA (commit 9e09d08)
        - settle_fast 51.25 ns at tt, 64.14 ns at ss_hot, 56.83 ns at fs, 1.7 V, 70 C; 0.996 mA at tt; M6 keeps 147 mV of headroom at its worst crossing
        - kept, over the 0.95 mA target
      * - IBN diode 20 uA, replica 18.75 uA, IBO diode 24 uA
        - 0.907 mA at tt; settle_fast 65.2 ns at ss_hot, worst of twenty; gain 66.83 dB at fs, 1.7 V, 70 C in fast mode, read at 1.3 V output where M6 nears its edge
        - kept, gain too close
      * - M6 at 7 units (1,050 um)
        - gain 67.45 dB at fs, 1.7 V, 70 C; settle_fast 65.09 ns at ss_hot
        - kept, then grown
      * - M6 at 8 units (1,200 um), diode 2 x 26.7/2 um
        - gain 67.85 dB at fs, 1.7 V, 70 C; settle_fast 65.0 ns at ss_hot; pm 86.9 deg and pm_reset 72.0 deg at their worst of seven corners
        - landed (commit c4ab29f)

Noise far above its budget
   The noise estimate of the first circuit was 341 to 427 uVrms over the five corners (``signoff sim`` of bench noise, schematic netlists), against 200 uVrms. The op-amp's noise frozen on X was about twice its budget, because X keeps the op-amp's noise out to a few hundred MHz, and the NMOS mirror, whose gm exceeded the pair's, was the largest source. Five attempts were made, the first three in trial runs of bench noise at tt and ff_hot:

   #. Cu 0.75 pF, Cc 3 pF and every op-amp width scaled by 1.25, the plan's own remedy: 334 uVrms at tt and 392 uVrms at ff_hot.
   #. The phase-switched Miller capacitor with a 3 kOhm resistor in series with S_az, which filters the op-amp's noise before S_az freezes it, and the mirror at L 2 um: about 266 uVrms at tt. This is the circuit that landed.
   #. As the second, with the mirror at W/L 25/4, a 6 kOhm resistor and Cc_a 1.6 pF: 208 uVrms at tt and 243 uVrms at ff_hot. It was rejected, because pm_reset fell to 53.6 deg at ff_cold and the mirror's Vgs pushed M1 into triode at fs, 1.7 V, 70 C.

   #. An op-amp with an lvt NMOS input pair at VREF09, cascodes and a high-overdrive PMOS mirror, on a branch that did not land: 160.8 uVrms at tt and 185.2 uVrms at ff_hot on its extracted layout. It departed from the specification's amplifier (design review, case N10), so it was dropped.
   #. The specified amplifier, resized, with the steps below (trial runs of ``signoff sim`` of noise, settle_fast and the loop testbenches on scratch copies of the schematics, at tt unless a corner is named). This closed the row.

   .. list-table::
      :header-rows: 1

      * - Step
        - noise
        - Other figures
        - Outcome
      * - the reset phase read as charge on X instead of v(X)
        - 255.4 uVrms, 305.3 at ff_hot
        - the same circuit (270.8 and 317.6 before)
        - kept: at high frequency S_ref and S_fr no longer hold L and F, which follow X through Cs and Cf and move no charge
      * - Cu 0.75 pF
        - 236.8 uVrms
        - settle_fast 47.3 ns
        - kept, then grown
      * - mirror as nfet_01v8_lvt, W 10 L 2
        - 209.8 uVrms
        - the lower threshold leaves room for a larger overdrive
        - kept, then lengthened
      * - M6's gate on its own 29 kOhm and 1 pF filter
        - 214.1 uVrms
        - settle_fast 50.5 ns
        - rejected
      * - tail 300 uA, Cc_a 1.8 pF, Cc_b 7.8 pF, nothing else scaled
        - 212.1 uVrms
        - settle_fast 58.7 ns
        - rejected
      * - mirror at L 3 um
        - 197.9 uVrms
        -
        - kept
      * - every op-amp width and current 1.5 times, Cc_a 1.8 pF, Cc_b 7.8 pF, Cu 1 pF
        - 167.6 uVrms, 196.3 at ff_hot
        - settle_fast 68.9 ns at ss_hot, 1.0 mA at ss_hot
        - kept, too slow
      * - mirror at L 4 um
        - 163.7 uVrms, 199.5 at ff_hot
        - settle_fast 103 ns at fs, 1.7 V, 70 C with high capacitors, gain 61.0 dB there
        - rejected, the mirror's Vgs squeezes the pair
      * - a 51 kOhm, 2 pF filter on the bias bank's mirror gates
        - 164.9 uVrms, 191.5 at ff_hot
        - the input diode had been the largest source at ff_hot
        - kept
      * - Cc_a 1.5 pF
        - 168.2 uVrms, 195.6 at ff_hot
        - settle_fast 62.5 ns at ss_hot and 68.6 ns at fs, 1.7 V, 70 C with high capacitors
        - landed, with M11 narrowed for MZ's overdrive
      * - the pair twice as wide, or the bias diode at 6 units
        - 172.2 uVrms; 191.9 at ff_hot
        -
        - rejected

Noise estimate that counted some charge twice
   The noise estimate added the switch noise frozen on X as the formula kT C_X / Cs and then a kT/C sampled on Cs. The stage never samples VIN on Cs. Cs sees VREF09 through S_ref in reset, and that noise is already in the charge that S_az freezes on X, so the second term repeated S_ref's noise. The formula also stood in for the switches' own share of the reset run, which is smaller than a passive kT/C because the op-amp holds X (44.8 against 60.3 uV at tt). The amplify run was read at OUT instead of at the held sample, and the testbench's 2 kOhm source (33.4 of the 45.6 uV of "source and switches" at tt) sat inside the stage's figure.

   The estimate now takes the whole frozen charge from the reset run, split into the op-amp with its bias and the switches, reads the amplify run at the held sample, and prints the source and the next stage's switch as testbench parts outside noise_uvrms. Both columns below are ``signoff sim`` of bench noise on the schematic netlists of commit 9e09d08, in uVrms at the input. With the old script the row was missed at ff_hot.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Old script (commit 9e09d08)
        - New script (commit 53392f5)
      * - tt
        - 178.65
        - 144.64
      * - ss_hot
        - 187.76
        - 139.26
      * - ss_cold
        - 170.87
        - 116.87
      * - ff_hot
        - 203.16
        - 174.57
      * - ff_cold
        - 178.32
        - 152.47

   The netlist says that R_az band-limits the op-amp's noise before S_az freezes it. A scratch copy of the network with R_az shorted by a 0 V source shows that it does. With R_az, the op-amp's noise frozen on X is 79.0 uV at tt and 97.0 uV at ff_hot, and noise_uvrms 144.64 and 174.57 uV. With R_az shorted they are 173.6 and 221.9 uV, and 212.77 and 265.63 uV. The pole of R_az and C_X (near 13 MHz) lies inside the reset loop and pulls its crossover from 113.8 to 21.1 MHz at tt (bench reset_pm on the same netlists), and the frozen noise's bandwidth follows that crossover.

Pedestal at fs with the auto-zero resistor
   With the resistor in series with S_az, the output pedestal reached 22.2 mV at fs, 1.7 V, 70 C with high capacitors (``make crossings`` on the schematic netlists), against the 20 mV function rows. The lvt PMOS of S_az conducts strongly at fs, and its channel charge now lands mostly on X. A shorter resistor barely helped (20.8 mV at 1.7 kOhm), and an NMOS-only S_az flipped the sign (16.5 mV at ff_cold). An antiphase dummy switch, shorted on X, brought the trial to 13.7 mV at that crossing.

Slow tail from the bias line on the drawn op-amp
   The first extraction of the drawn op-amp settled in 97 ns at tt (``signoff sim`` of settle_fast), against 41 ns on the schematic. The output step coupled 6 mV into IBN through M6's gates and 167 fF of wiring, IBN recovered with a time constant near 30 ns through the bias diode, and the tail current moved the output by up to 2.8 mV on the way. Doubling the diode current to 80 uA in fast mode brought a trial with the same coupling to 57 ns at tt and 49 ns at ss_hot. Moving the OUT and IBN risers apart cut the coupling only to 161 fF, because most of it sits between M6's drain stripes and its gate fingers. The drawn op-amp now settles in 53.5 ns at tt and 67.9 ns at ff_hot (``make crossings`` at commit ede51e3).

   The op-amp resized for the noise row has an M6 half as wide again, and its first extraction settled in 81.9 ns at ff_hot (``signoff sim`` of settle_fast on the extracted op-amp), with 134.7 fF from OUT to IBN even after M6's gate contacts were moved away from its drains. Running 120 uA through a bias diode of 12 units instead of 80 uA through 8, with the mirror ratios unchanged, brought it to 41.2 ns at ff_hot and 62.1 ns at ss_hot, for 40 uA more supply current in fast mode (1.028 mA at tt).

Slow-mode overshoot
   In slow mode the output overshoots after slewing: 121.6 mV at tt and 193.6 mV at ff_cold on the schematic, 103.2 and 180.5 mV on the extracted op-amp. The first circuit's cause, N1 collapsing to 0.12 V, no longer holds. A waveform of settle_slow at ff_cold shows N1 bottoming at 0.35 V, 0.25 V under its resting level. X comes back to VREF06 37 ns after the edge while N1 is still 0.17 V low, so M7 stays off and M6 keeps slewing the output for another 10 ns, to 1.477 V. The first stage has only 50 uA to pull N1 back. Fast mode, with four times the current, overshoots by less than 1 mV. Six attempts were made. The first four were scratch copies of the blocks run with ``signoff sim`` on the schematics at commit c31821a (so without the extracted wiring), with the base figures from the same runs:

   #. M6 at 10 units instead of 8: 90.5 mV at ff_cold in slow mode, and the fast-mode gain at ff_hot fell from 68.1 to 67.1 dB.
   #. M6 at 12 units: 30.9 mV at ff_cold, met. It was rejected, because the fast-mode gain fell to 66.16 dB at ff_hot and to 60.7 dB at fs, 1.7 V, 70 C with high capacitors (63.7 dB before), and settle_fast grew from 56.7 to 62.4 ns at ss_hot. M7 at L 1.5 um to win the gain back gave 69.8 mV at ff_cold and broke pm_reset in slow mode (39.6 deg at ss_hot).
   #. An lvt NMOS clamp from VDD onto N1, with its gate on VR (W 4 and 16 um) or on D1 (W 8 um): no change at all (121.5 to 121.8 mV at tt), which is how the waveform above was found.
   #. A larger slow-mode bias from fresma_bias, with the op-amp unchanged: 30 uA gave 127.5 mV at ff_cold and 62.0 mV at tt (0.261 mA), and 40 uA gave 74.1 mV at ff_cold and 16.7 mV at tt, with the slow-mode supply current at 0.346 mA against 0.4 mA.

   #. The op-amp resized for the noise row (the entry above) keeps the first stage against the second in the same ratio: 88.4 mV at tt and 161.8 mV at ff_cold on the schematic.
   #. On the resized op-amp, a larger slow-mode bias from fresma_bias (4 or 5 of its 12 units instead of 3): 82.8 mV at ff_cold with 0.349 mA, and 38.4 mV with 0.433 mA, against the 0.4 mA of the slow-mode current row (``signoff sim`` of settle_slow at ff_cold on the extracted op-amp, scratch copies of the bias bank at commit 0cf9083).

   Closing it seemed to need more second-stage current against the first stage without losing gain at the fs crossings. An NMOS-input op-amp with the output resting at 0.9 V removed it (0.14 mV at ff_cold), but departed from the specification's amplifier (design review, case N10).

   M6 on its own bias line (the entry above) removed it: 0.08 mV at tt, 0.092 mV at ff_cold and 0.183 mV at the worst of twenty corners (fs, 1.7 V, 70 C), against 88.1 mV at tt and 161.5 mV at ff_cold for commit 41ea54d in the same kind of run (``signoff sim`` of settle_slow on the schematic netlists). The change both took M6's gate off the tail's bias line and cut M6's gate area 2.6 times, and which of the two removed the overshoot was not isolated.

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

Op-amp gain row held on an undrawn block
   The first CI run of the op-amp's own configuration failed its gain row, because the op-amp testbenches held the bias bank, which is not drawn, so the row was not judged on the drawn op-amp alone. The op-amp fixture now sinks the bank's currents itself, with 10 MOhm beside each (20 uA slow and 80 uA fast on IBN at the time; 5 and 20 uA on IBN and 6 and 24 uA on IBO today), and the bias bank is exercised by the stage's testbenches.

Gain testbench without a DC solution
   With the reset-phase Miller capacitor switched out, NB floats at DC, and opamp_gain found no operating point at ff, 1.7 V, 70 C and locked on a false solution at fs, 1.7 V, 70 C. The op-amp fixture now holds P1 high, which switches Cc_b in and changes nothing at DC.

Gain testbench solved by gmin stepping at every point
   The clamped tanh servo of opamp_gain needed gmin stepping at all 43 points of its DC sweep, at every corner and in both modes, and a run took 12 to 15 s (``signoff sim`` of opamp_gain at commit 020508a). Sign-off runs ngspice in its HSPICE compatibility mode, and there a DC sweep does not start a point from the one before. A scratch copy of the testbench swept in steps of 0.2 mV still fell back at each of its 11 points, and a small test circuit with a tanh servo fell back at every point in steps of 1 nV, but only at its first point without the compatibility mode. Each point is thus a cold operating point. Three attempts on scratch copies of the testbench, at tt in fast mode and run in sign-off's own ngspice setup, did not make the closed loop converge from a cold start:

   #. A softer servo, at 5, 50 and 500 per volt instead of 5000: gmin stepping at 42, 43 and 43 of the 43 points. At 5 per volt the output also sat 1.7 mV under its target, so the 0.5 V point dropped out of the range check and the gain read 73.74 instead of 73.60 dB.
   #. itl1 and itl2 at 1000 with the softest servo: 37 of the 43 points.
   #. The op-amp closed in unity gain through a series source, without the servo: all 45 points.

   The testbench now closes the op-amp in unity gain through two series sources, with a nodeset of VREF06 on INN. While the nodeset holds INN, the sources hold OUT, so the first Newton phase solves the op-amp with both its input and its output pinned, and the released loop converges without stepping. A first operating point trims the sources so that the sweep places OUT on 0.48, 0.50 up to 1.32 V. No point falls back at any corner in either mode, a run takes about 0.5 s, and the gain agrees with the servo's within 0.003 dB (``signoff sim`` of opamp_gain at all five corners, commit 0ed1330). The gain is now taken with its sign, and the testbench prints nothing when it is negative anywhere in 0.5 to 1.3 V. opamp_op uses the same loop.


Measures read as figures
   A `meas` in the control part prints `name = value`, which sign-off reads as a figure. Every such measure now writes to /dev/null.

Settling time moved with the time step
   With the default reltol, settle_ns moved by about 0.6 ns with the step cap. reltol of 1e-4 with a cap of a 200th of the period brings it within 0.1 to 0.4 ns of a run with a fixed step of 0.05 ns.

Loop level read from the AC plot
   The loop benches first read the output level from the AC plot, which gave the AC magnitude (73 V). Each sweep now has an `op` before it.

Flip-flops that switched on the wrong edge
   The first top-level runs of the mode-change testbench counted wrongly: the count jumped from 4 to 6 or from 8 to 0, and FAST moved one or two periods early, at ff_hot and ff_cold. ngspice's default charge tolerance let it step over a whole clock edge of the standard-cell flip-flops. ``.options chgtol=1e-16`` in mode_change and power_up fixed it at every corner, at about 2.5 times the run time. method=gear did not help. The figures of those first runs were discarded.

Fault patch broken by a comment
   A comment added above the P1E drivers in fresma_clkgen changed the context lines of the planted fault p1e_from_p1_gate, which then failed to apply, and the faults check of a clean-clone CI run failed (.ci/run on a clean clone of commit d296a6f). The comment was dropped and the hunk moved one line down to follow the other new comment. Every patch under tests/faults/ now applies with ``git apply --check``.

Charge tolerance of 1e-15 on the top level
   ``.options chgtol=1e-15`` in mode_change and power_up cut their CPU time by about a quarter (mode_change at tt 115 s against 156 s at 1e-16, the two run side by side), and FAST moved on the same falls of CLK as at 1e-16 at every corner. At ff_cold, however, READY rose two periods early after the reset, after fall 7 of CLK instead of fall 9 in mode_change (mode_change_count 2 against 4) and after fall 6 instead of 8 in the slow-mode power-up. The count still jumps at that tolerance, so both testbenches stay at 1e-16. These were ``signoff sim`` runs of both testbenches at the five corners on the extracted op-amp, with the option changed in a scratch copy of commit 310b36f.

Slow-mode power-up testbench
   The first slow-mode runs of power_up gave no figures, because the measure of FAST's rise found nothing and sign-off voids a run in which a failed measure feeds other lines. FAST's rise is now looked for in fast mode only, and in slow mode its peak must stay below half the supply. In the same runs, fast mode released RST_N a period early (FAST rose after fall 14 of CLK instead of 15), because floor() of 2 us over 200 ns gave 9. A small margin is now added before floor().

Model
-----

Model settling 9 ns late
   The model's settling time was 61.9 ns at tt and 74.6 ns at ss_hot, against the transistors' 52.7 and 65.9 ns (``signoff sim`` of bench model at commit 020508a). Three causes were found in that run's block results and the transistors' waveform.

   The loop was fitted as K (1 + s/z) / (s (1 + s/p2)) up to twice the crossover. That shape cannot hold the op-amp's poles near 260 MHz (a pair at Q 0.84), so the fit pulled the zero and the pole together, to 19.5 and 32.2 MHz at tt, and put the slow closed-loop pole at 15.4 MHz (10.3 ns). The transistors' error falls with 7.3 to 7.5 ns from 8 ns after P2 on. Fitted with the pair up to three times the crossover, the zero lies at 33.0 MHz and the pole at 74.8 MHz, and their ratio of 2.27 matches C_X / (C_X - Cs) = 2.30. They belong to the input branch, where Cs meets X through S_in and the 2 kOhm source, and the slow pole moves to 21.0 MHz (7.6 ns).

   The old model also put the zero on the op-amp's output, so its output left P2 at p2/z = 1.65 times the slew rate. The zero sits in the feedback path, and the first stage sees the whole output error as amplify starts.

   The slew testbench stepped the input with 5 ns edges, which the loop follows, so its steepest output (72.1 V/us at tt) was the linear response. With the input stepped 0.4 V past both ends of its range in 1 ns, the output rises at 115.9 V/us at tt, and the transistors' output rises at 100 to 108 V/us in the 3 ns after P2.

   Recomputed from the same run's block results, the model settles at tt and ss_hot in 61.9 and 74.6 ns as it was, 51.0 and 63.6 ns with the new fit alone, 56.2 and 70.2 ns once the first stage starts at the whole error, 55.3 and 68.7 ns with the loop taken at the settled output level (1.3 V) instead of 0.9 V, and 54.1 and 67.6 ns with the slew rates of the new testbench, 115.9 and 98.7 V/us (bench model at commit 7e36610). The clock delay (CLK to P2, 3.92 ns at tt) and the band are counted alike on both sides and were not a cause. The model now settles within 4.13% of the transistors at every corner (the row model_settle, ``signoff sim`` of bench model at the five corners at commit ab16c1c).

8 MHz samples off by 1.2 mV at ss_hot
   The first model with the new loop (commit 7e36610) missed the transistors' samples at an 8 MHz clock by 1.20 mV at ss_hot, in samples 1 and 3, and by 0.40, 0.50, 0.34 and 0.32 mV at tt, ss_cold, ff_hot and ff_cold (``signoff sim`` of bench model at the five corners). At 8 MHz S_az stays closed for 58.7 ns instead of 96.2 ns. X starts each reset up to 30 mV off its unity-gain level, by an amount that grows with the previous output, and it relaxes with the reset loop in about 12 ns. At ss_hot it is still 0.38 mV off when S_az opens after a sample at 0.9 V, 0.44 mV after 1.02 V and -0.15 mV after 0.5 V, and C_X / Cf turns that into -1.3 mV at the output. The pedestal run now writes X and S_az's gate, and the model carries the relaxation it reads there into the next sample, scaled by the previous output's distance from the unity-gain level. This gave 0.81 mV at ss_hot and 0.83 mV at ss_cold, with sample 3 the worst at both (``signoff sim`` of bench model at the five corners on the tree of commit 7e36610 with the relaxation added).

   Sample 3 was the second cause. The model started the input branch with L at VIN, which holds only near VIN = 0.7 V. When S_fo closes, X and L, floating on Cs, follow F's step through Cf, so L starts near 0.68 V whatever VIN is. For VIN = 1.1 V the output at tt first rises to 0.67 V and then falls to 0.5 V as the source charges L, with the slow pole. Starting L there (commit 2a31d55) brought the largest miss to 0.55 mV, at ss_cold, and the fit of the entry below to 0.34 mV, also at ss_cold (commit ab16c1c, the same five-corner run as above). The relaxation is read after samples at 0.9 V only and scaled linearly, and it overstates the reset after 1.02 V (0.55 against 0.44 mV on X at ss_hot).

Loop fit that stopped the sweep in slow mode
   In slow mode the crossover lies near 16 MHz, below both the input branch's pole and the op-amp's pair, and a fit with the two free traded them (pole 353.5 MHz, pair 73.6 MHz at 0.5 V). The fit's order check then stopped model/sweep.py at tt. The fit now ties the branch's pole to its zero through C_X / (C_X - Cs), and the sweep runs in both modes (commit ab16c1c).
