Design review
=============

Fresma's plan and each later change of its architecture were read by a reviewer who took no part in them, who worked concrete cases from the requirements through the circuit (headroom, range, stability at the worst corner, the logic's sequences and the CPU time of the longest run) and reported the faults that could be shown. The table keeps each finding with its fix and the testbench or run that covers it, so that you can see which case guards which part of the circuit. Nothing was simulated in the first review itself, and a second reading of the plan added case C1.

Severity is high where a binding row would fail outright, medium where a row loses its margin or a check would pass a broken stage, and low for an inconsistency in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A standard pfet_01v8 input pair at 0.6 V has a threshold near 1.05 V at ss, 1.7 V, 0 C. The tail node then rises to within 0.1 V of the supply, M5 falls into triode and the tail current drops by a third or more.
     - high
     - The pair is pfet_01v8_lvt in an n-well tied to its common source, and M5 is sized for an abs(Vdsat) of 0.12 V or less. The well moved to VDD later (case E1), once M5 had the headroom for it.
     - Bench opamp_op prints M5's Vsd minus abs(Vdsat) (row opamp_m5_margin). Run at tt in this step, every corner in the next.
   * - R2
     - The lvt pair matches at 10.9 mV um, so a pair of 25 um2 a device gives about 3.1 mV of offset sigma, over the stretch row.
     - high
     - Each pair device has a W L of 70 um2 or more, and the larger Cx (0.35 pF, beta 0.28) is carried through every budget.
     - Row offset_sigma, 30 mismatch samples at tt.
   * - R3
     - Standard-threshold transmission gates leave a band near 1.0 V where neither half conducts at ss, 1.7 V, 0 C. S_in and S_fo then add a slow pole that samples at 0.5 V and 1.3 V would never reveal.
     - high
     - Every switch is lvt (nfet L 0.15 um, pfet L 0.35 um) with an on-resistance budget at ss_cold. The settling bench adds two mid-range samples, and the amplify loop is probed at 0.5, 0.9 and 1.3 V.
     - Bench switch_ron (rows switch_ron_az, switch_ron_fo, switch_ron_in), rows function_fast_tt and function_slow, row pm at three output levels.
   * - R4
     - A standard NMOS nulling resistor with its channel near 0.8 V needs a gate of 1.5 to 1.6 V plus overdrive at ss, 1.7 V, 0 C, which the replica cannot give. Rz rises several times and the reset loop loses its margin.
     - high
     - MZ and its replica are nfet_01v8_lvt, M7 keeps an overdrive of 0.12 V or less, MZ keeps 0.1 V of overdrive and the replica PMOS stays saturated at ss_cold.
     - Bench opamp_op prints MZ's overdrive and the replica's saturation margin (rows opamp_mz_overdrive, opamp_replica_margin), row pm_reset.
   * - R5
     - The reset loop (beta of 1, S_az in series with about 2 pF on X, and the mirror doublet) has less margin than the amplify loop. With Rz at 1/gm7 it lands between 47 and 54 deg.
     - medium
     - The reset loop is the binding stability case. Rz is set near 1.5 to 2 times 1/gm7 in both modes and S_az stays at 300 Ohm or less.
     - Row pm_reset in both modes.
   * - R6
     - The noise budget missed the switch kT/C frozen on X when S_az opens, which brings the sum to 160 to 190 uV at ff_hot against 200 uV.
     - medium
     - At the time, Cu was 0.6 pF and Cc 2.4 pF, and the model added kT C_X / Cs squared, with Cu to go to 0.75 pF if the sum from .noise exceeded 185 uV at any corner. Today Cu is 1 pF, Cc_a 1.5 pF and Cc_b 7.8 pF, and the estimate takes the switches' share from .noise (case E4).
     - Row noise, built with the model. Pending until then.
   * - R7
     - A settling row measured against the output's own final value passes a stage with gain -1, a swapped phase or a reset residue.
     - medium
     - The settling bench prints settle_ns only when the held outputs lie within 40 mV of 0.5 V and 1.3 V, and the function rows hold the end-of-phase error to 20 mV.
     - Rows function_fast_tt, function_fast, function_slow, and the planted fault single_unit_cs that must fail function_fast_tt.
   * - R8
     - Charge injected by S_az (about 3.6 fC on X) moves the output by several mV, which a model of gain, settling and noise alone would miss by more than the 1 mV agreement row.
     - medium
     - The model takes a per-corner output pedestal from a stage run with VIN at VREF09.
     - Row model_agreement, built with the model. Pending until then.
   * - R9
     - The clock generator's bounds contradicted each other (a 6 ns gap inside a 5 ns CLK to P2 delay).
     - low
     - Gaps of 1.5 to 3 ns at tt, at most 4 ns at ss_cold and at least 1 ns at ff_cold, and CLK to P2 at most 8 ns at ss, carried into the settling budget.
     - Bench clocks (rows clock_gap_rise, clock_gap_fall, clock_p1e_lead, clock_to_p2 and their tt rows).
   * - R10
     - The auto-zero reset holds the op-amp output near 0.6 V between samples, so the 0.5 to 1.3 V step of the settling rows is not a step at the op-amp output in the literal sense.
     - question
     - The step runs from one sample to the next, with the next stage's capacitor holding the earlier one. No row is eased.
     - Benches settle_fast and settle_slow, as defined.
   * - C1
     - SPEED rises in slow mode with READY high and CLK moves to 5 MHz at once. The synchroniser and the wait for a reset phase leave about two amplify phases of 100 ns at the slow bias, which needs about 190 ns, so the ADC takes samples some 40 mV short while READY is still high.
     - high
     - The controller must pull READY low as soon as SPEED differs from FAST, and keep it low until the count after the change of FAST has run out. The mode-change bench must check every sample taken while READY is high.
     - The case was confirmed at the stage level by running the fast settling bench with the slow bias (``signoff sim signoff/fresma.toml settle_fast --corner tt --at speed=0`` at commit fe0a872, schematic netlists). The fourth sample ends its 100 ns amplify phase at 1.562 V against 1.305 V final (function_mv 262 mV), worse than the review's estimate, because the slow-bias output overshoots after slewing. The controller now pulls READY low through a gate as soon as SPEED differs from FAST (doc/controller.rst), and the logic fault tests/faults/ready_ignores_speed.patch, which removes that gate, is caught by ctrl_bench. The mode-change testbench checks every sample taken with READY high in both directions: rows mode_change_error (17.6 mV worst, at ff_cold, as the next stage held it, since read at the sampling instant after E6), mode_change_checked and mode_change_count, in the CI run at commit 0cf9083 (extracted op-amp, controller from its routed gates).

Review of the first circuit
---------------------------

The first circuit was then reviewed by simulation, at the five corners, at twelve crossings and with ten mismatch samples. Each finding was seen in a run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - D1
     - Fast settling took 84 to 90 ns at ss_hot and at the fs crossings with high capacitors, and in every mismatch sample at ss_hot. One Miller capacitor served both loops, so the reset loop set it and left the amplify loop over-damped.
     - high
     - The Miller capacitor is split by phase. Cc_a stays in both phases and Cc_b is switched in by P1 for the reset loop only. At the time Cc_a was 1.2 pF, Cc_b 5.2 pF, the pair 100 um2 a side and the second stage 360 uA. After the resize for the noise row they are 1.5 pF, 7.8 pF, 150 um2 and 540 uA. The attempts are in the design failure notes.
     - Rows settle_fast (extracted op-amp), settle_fast_mismatch (30 samples at ss_hot), pm and pm_reset, and the crossing table.
   * - D2
     - Op-amp gain fell to 62.8 dB at fs, 1.7 V, 70 C, because the lvt PMOS threshold drops to about 0.23 V there and squeezes the pair's Vsd.
     - high
     - Not fixed at the time. Moving the mirror and M7 to nfet_01v8_lvt raised the crossing gain to 65.6 to 67.4 dB but cost 2 to 4 dB at the other corners, and M7 at L 1.5 to 2 um brought back a slow settling tail. A longer mirror (L 2 um) and a longer M6 each gave about 1 dB. Fixed later by the pair's well on VDD (case E1).
     - Row gain at the five corners and in the crossing table.
   * - D3
     - The end-of-phase figures were read 0.6 ns before the stage's own P2 fell, and the amplify switches then moved the output by about 47 mV as the next stage sampled.
     - high
     - The clock generator brings out PS and PSB, the next stage's sampling phase. P2 falls only after PS has fallen, and the figures are read as PS crosses 90% of its fall. The review of this change is below (SP1 to SP3).
     - Rows function_fast_tt, function_fast, function_slow and clock_sample_margin.
   * - D4
     - loop_pm printed nothing at fs, 1.7 V, 70 C, because the open S_az's leakage turned the phase at 1 kHz past the sign guard.
     - medium
     - The sign is judged at a hundredth of the crossover, where the leak has no effect. A loop with its sign flipped still prints nothing.
     - Row pm at the crossings.
   * - D5
     - The slow-mode output overshot by about 260 mV, because the tail current exceeds the Miller current while M6 slews the output, so N1 collapses.
     - medium
     - Not fixed at the time. The larger second-stage current lowered the overshoot, but the smaller amplify-phase Miller capacitor worked against it. settle_slow prints overshoot_mv, and row overshoot_slow holds it to 50 mV. M6 on its own bias line removed it (case E2).
     - Row overshoot_slow.
   * - D6
     - The replica PMOS kept 11 mV of saturation margin at fs, 1.7 V, 0 C.
     - medium
     - M11 grew from 3.5 to 6 um at the time, which lowers VZ (7.5 um after the resize for the noise row, and 3.75 um today at half the replica current). MZ keeps its overdrive row with little to spare at ss_cold.
     - Rows opamp_replica_margin and opamp_mz_overdrive at the crossings.
   * - D7
     - The netlist tests did not read testbench includes, and nothing checked which phase drives each switch.
     - medium
     - The tests read benches/\*.inc, and a rule names every switch position by the nets it joins and checks its phase.
     - tests/cases/broken_bench.inc and tests/cases/swapped_phases.spice.
   * - D8
     - The loop testbenches rewired the stage without its wire loads.
     - low
     - One network level holds the capacitors, the switches and their wire loads, and the stage and the loop testbenches both place it. The op-amp testbenches share one fixture.
     - loop_pm and reset_pm were re-run and moved by less than 0.1 deg.
   * - D9
     - The output pedestal spanned about 15 mV over the crossings.
     - medium
     - The series resistor of the phase-switched change tripled it at fs, so an antiphase dummy switch now sits on X (SC2 below).
     - Rows function_fast and function_slow at the crossings.
   * - D10
     - A slow doublet made settle_ns creep near the band and move with the time step.
     - low
     - The step is capped in the fourth amplify phase, and halving the cap moves settle_ns by less than 0.01 ns. The doublet came back with the drawn op-amp, because the output step couples into the bias line IBN through M6 and the wiring. The bias diode then carried 80 uA in fast mode (120 uA after the resize for the noise row), which shortens IBN's recovery, and the layout moved the OUT and IBN risers apart. Most of the 161 fF that remained between them sat inside M6's rows. M6 now has its own bias line, so IBN sees almost none of the output step and its diode carries 20 uA (case E2).
     - settle_fast on the extracted op-amp.

Review of the sampling phase
----------------------------

The sampling phase (finding D3) was reviewed before it was built, by a reader who took no part in it and worked the cases on a scratch copy of the clock generator.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - SP1
     - VOUT read at the 50% point of PS falls in the middle of the next stage's own switch charge and gave 21.3 mV at ff_cold. That charge belongs to the next stage.
     - high
     - The figures are read as PS crosses 90% of its fall, before the next stage's switch moves. PSB is taken from PS, so that the PMOS of the next stage's switch cannot open first. The reading at the PS midpoint and the next stage's held sample are printed beside it as text.
     - settle_fast and settle_slow.
   * - SP2
     - With a real falling edge on the fourth sample, the final value taken at the end of the run lands in the reset phase, and settle_ns would never print.
     - high
     - The final value is read 1 ns before the fourth sample's CLK fall, and the band search ends there.
     - settle_fast and settle_slow.
   * - SP3
     - A margin counted between 50% points hides a short overlap at ff_cold.
     - medium
     - The clock testbench prints sample_margin_ns, from the next stage's switch fully off to the start of P2's fall.
     - Row clock_sample_margin.

Review of the phase-switched compensation
-----------------------------------------

The split Miller capacitor and the series resistor R_az in the auto-zero path were reviewed on a trial netlist before they were committed, by a reader who took no part in them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - SC1
     - The noise estimate stays above 200 uVrms (283 uVrms at ff_hot on the trial). R_az filters the op-amp noise frozen on X, but the amplify-phase op-amp noise grows with the smaller Cc_a, and the four other terms alone come to 219 uVrms.
     - high
     - Fixed later by resizing the op-amp, Cu of 1 pF, a filter on the bias bank's mirror gates and the charge reading of the noise estimate (design failure notes, Noise far above its budget).
     - Row noise.
   * - SC2
     - R_az puts resistance on the op-amp side of S_az, so more of its channel charge lands on X. The output pedestal reached 22.2 mV at fs, 1.7 V, 70 C with high capacitors.
     - high
     - An antiphase dummy switch, shorted on X, takes the charge back.
     - Rows function_fast and function_slow at the crossings.
   * - SC3
     - After an overload the output stops at 1.69 V while NB holds about 0.49 V, and the next sample ends 1.7 mV away from the same sample after an in-range one.
     - medium
     - Not fixed, because the memory stays far below the function limit. The overload testbenches compare the sample after an overload with the same sample after an in-range one and print the difference as memory_mv: 1.384 mV at ss_hot and 0.107 mV at tt in fast mode, and 0.1 mV or less in slow mode (``signoff sim`` of overload_fast and overload_slow at tt, ss_hot and ff_cold on the extracted op-amp, on the tree of commit c31821a with the overload testbenches added).
     - Rows overload_fast_settle, overload_fast_function, overload_slow_settle and overload_slow_function, and the stretch rows overload_fast_memory and overload_slow_memory.
   * - SC4
     - The trial R_az was ideal and did not move with the corners.
     - medium
     - R_az is the kit's res_high_po_0p35 (about 3.4 kOhm at tt).
     - The crossing table, with the resistor corners.
   * - SC5
     - Figures quoted from the trial did not match the netlist that would land, and NB carried no capacitance.
     - low
     - Figures are quoted from the committed netlists. NB's capacitance comes from the extracted layout.
     - settle_fast on the extracted op-amp.
   * - SC6
     - The crossing gain of D2 is still missed.
     - high
     - As D2.
     - As D2.

Review of the NMOS-input op-amp (not landed)
--------------------------------------------

To meet the noise row, an op-amp with an lvt NMOS input pair at VREF09, cascodes, a PMOS lvt mirror, a PMOS second stage and a poly nulling resistor was built on a branch, drawn, and reviewed before it would land, by a reader who took no part in it and worked the cases in schematic runs. It met the noise row (185.2 uVrms at ff_hot on its extracted layout) and removed the slow-mode overshoot, but it was not landed, because of case N10. The findings that still bear on the landed circuit are kept here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - N1
     - M4's Vsd equals M7's Vsg, so at fs and ff, 1.7 V, 70 C the mirror sits near its saturation edge and the fast-mode gain falls to 58.6 dB at 1.3 V output.
     - high
     - Not landed. The landed op-amp keeps its own crossing miss (row crossing_gain).
     - opamp_gain at the crossings.
   * - N2
     - The falling output step is slewed by a fixed M6 sink and was timed only in the review's own decks.
     - low
     - Not landed.
     - Review decks only.
   * - N3
     - With a fixed poly nulling resistor, the zero sits in the right half-plane in slow mode (1/gm7 near 690 Ohm against 413 Ohm at ff_cold), leaving 58.8 deg in the reset loop.
     - medium
     - Not landed. The landed op-amp keeps the replica-biased nulling MOS.
     - reset_pm.
   * - N4
     - With X at 0.9 V the lvt PMOS half of S_az carries most of the charge, and a half-size dummy left the output 29.6 mV low at ff_hot.
     - high
     - Not landed. S_az at three units with a full dummy gave 0.6 to 4.9 mV.
     - function_fast at every corner.
   * - N5
     - After an overload the filtered M6 gate line leaves a 1.9 mV memory.
     - low
     - Not landed.
     - overload_fast.
   * - N6
     - The filtered M6 gate line settles with a time constant near 190 ns after a change of SPEED and still moves 1.5 to 3 mV from sample to sample.
     - low
     - Not landed.
     - mode_change.
   * - N7
     - No stuck state at power-up.
     - low
     - None needed.
     - power_up.
   * - N8
     - The charge reading of the reset phase is right. The 29 kOhm res_xhigh_po has no noise in ngspice, about 3 uVrms at the input.
     - low
     - The charge reading landed with the resized op-amp.
     - noise, and the noise tests.
   * - N9
     - Removing VREF06 changes the top level's pin list and breaks instances written to the datasheet.
     - medium
     - Not landed. The pins are unchanged.
     - The netlist port tests.
   * - N10
     - The specification names the amplifier: inputs at a 0.6 V reference, a PMOS input pair, an NMOS common-source second stage and a triode-MOS nulling resistor biased from a replica. The change replaces each of these.
     - high
     - The change was not landed. The noise row was met instead within the specified amplifier.
     - This review.

Review of the drawn op-amp
--------------------------

The circuit with the op-amp resized for the noise row and drawn was then reviewed by simulation and by reading: the noise estimate and the model, the layout and its extraction, the testbenches, and the project as a newcomer meets it. Each finding was seen in a run or read in a named file. Figures given as today's come from the crossing table (``make crossings`` on the tree of commit 282dbff, doc/crossings.rst) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - E1
     - The pair had no headroom at fs, 1.7 V, 70 C: its Vsd was 234 mV against a Vdsat of 239 mV, because the lvt PMOS threshold falls to about 0.23 V there while the lvt mirror takes 0.39 V of overdrive for the noise row. Its gds rose eightfold, and the extracted op-amp settled in 81.1 ns there and gave 63.05 to 63.1 dB at three fs 70 C crossings.
     - high
     - The pair's n-well moved from TAIL to VDD. The body effect lifts TAIL, so the pair's Vsd minus abs(Vdsat) is now 118.7 mV at its worst crossing (fs, 1.7 V, 70 C with high capacitors), and M5 keeps 132.9 mV at sf, 1.7 V, 0 C. The well adds capacitance on the summing node, which costs some noise (W1 below), and the noise row still holds at every crossing. fs and sf at 1.7 V, 70 C joined the crossings.
     - Row opamp_pair_margin (at least 100 mV) at the five corners and in the crossing table; gain and settle_fast in the crossing table (67.83 dB and 65.39 ns at their worst crossings).
   * - E2
     - M6 (8 x 390/2 um for 540 uA) ran at the shared line's current density, with 20.3 pF of gate and 134.7 fF from OUT on IBN, so the output step kicked the tail's bias and the bias diode carried 120 uA to recover it.
     - high
     - M6 has a line of its own, IBO, with its own diode and bank units: 8 x 150/2 um at 540 uA, 2.6 times the old current density, on a 24 uA diode. The IBN diode fell to 20 uA and the replica to 18.75 uA, so the stage draws 0.909 mA at tt against 1.028 mA. OUT couples 0.32 fF into IBN and 52.1 fF into IBO on the extracted op-amp. The slow-mode overshoot went with it (row overshoot_slow, 0.347 mV at its worst crossing against 136.6 mV). The review of this change is below.
     - Rows opamp_m6_margin (175.0 mV at its worst crossing), settle_fast at ss_hot and ff_hot, current_fast and current_slow, gain at ff_hot and at the fs crossings.
   * - E3
     - The drawn cell was 34,615 um2 and 45% empty, its script (907 lines) retyped every size and had grown a .mag reader, a track packer and a riser search, the mirror had no dummies, the D1 riser ran over one M3 unit, and no substrate ring stood between the pair's well and M7.
     - medium
     - A floorplan by hand at 19,581 um2 (M6 along the top, the bank and the pair under it, Cc_b as a 2 x 3 array), drawn by a script of 448 lines that reads every size from spice/fresma_opamp.spice and keeps fixed track heights and riser columns. The mirror has dummies at both ends, the D1 riser runs in the pair's ring margin, and a substrate ring separates the pair's well from the n-band. The planted fault now ties the pair's well to TAIL, which lvs catches.
     - fresma_opamp.area_um2 and lvs in signoff/fresma_opamp.toml; row offset_sigma; the planted fault pair_well_to_tail.
   * - E4
     - The noise estimate counted S_ref's noise twice, dropped the reset run's passive part, read the amplify part at OUT and counted the testbench's 2 kOhm source as the stage's.
     - medium
     - Each charge is counted once, the amplify part is read at the held sample, and the source and the next stage's switch are printed apart and left out of noise_uvrms. A run with R_az shorted showed that R_az does band-limit the frozen noise (design failure notes, Noise estimate that counted some charge twice). The datasheet states the reference noise that the estimate assumes.
     - Row noise (172.1 uVrms at ff_hot); the estimate's tests, which catch a factor of 2 in each part.
   * - E5
     - The model's dynamics are never compared with the transistors', and its settle_ns runs 13 to 18 ns late.
     - medium
     - The loop fit now holds the op-amp's pole pair up to three times the crossover, its zero and pole are the input branch's (tied through C_X / (C_X - Cs)), amplify starts where F's step leaves L, and the slew rates come from an overdriven step. The model settles within 4.13% of the transistors at every corner in fast mode (ss_cold), and meets their unsettled samples at 8 MHz within 0.34 mV (design failure notes, Model settling 9 ns late and 8 MHz samples off by 1.2 mV at ss_hot). The pedestal is measured and the datasheet says so. No row covers slow mode, where the model settles in 98.4 ns against 80.0 ns at tt (bench model_sweep at tt, commit ab16c1c).
     - Rows model_settle (at most 10%) and model_agreement_8mhz (at most 1 mV) at the five corners; the model's tests of a single pole, a slewed step, and a crossover off by 2 or a swapped slew direction.
   * - E6
     - The READY rows judge the sample as the bench's bare load switch holds it, and power-up runs in fast mode only.
     - medium
     - Every sample with READY high is judged at the sampling instant against 20 mV, with the held value reported beside it, and power-up runs in both modes. The worst sample with READY high is 5.43 mV off at the instant (mode_change at ff_hot) and 18.45 mV as held (power-up in fast mode at ff_cold), in ``signoff sim`` of both testbenches at the five corners with the testbenches of commit d7f8b1f. A scratch copy with READY_PERIODS at 1 still met mode_change_error at every corner (9.78 mV at worst, at ff_hot): only the first sample after FAST moves lies beyond 20 mV (29.8 mV at ff_hot), and READY is low for it with any count of 1 or more. The count itself is held by mode_change_count. A charge tolerance of 1e-15 let READY rise two periods early at ff_cold, so 1e-16 stays.
     - Rows mode_change_error, mode_change_count and power_up_invalid in both modes; mode_change_held, power_up_error and power_up_held reported.
   * - E7
     - The mismatch rows ran where they could not fail: pm_reset_mismatch at ss_hot, while pm_reset is least at ff_cold.
     - medium
     - pm_reset_mismatch runs at ff_cold. make crossings runs 10 mismatch samples of settle_fast at its slowest crossing: 64.46 to 65.86 ns at fs, 1.7 V, 70 C with high capacitors.
     - Row pm_reset_mismatch; the crossing table's mismatch section.
   * - E8
     - The extracted wiring was the same at every corner, and fast settling leaned on the OUT to IBN coupling.
     - low
     - make crossings runs settle_fast at ss_hot and at its slowest crossing with the wiring capacitors scaled by 0.8 and 1.2. settle_ns moves by 0.04 ns at ss_hot and 0.17 ns at the crossing. The OUT to IBN coupling is gone with E2.
     - The crossing table's wiring section.
   * - E9
     - ``make`` took over 10 minutes, failed on a pending row and let Magic print error lines.
     - low
     - ``make`` runs settle_fast and settle_slow at tt without mismatch samples, prints every figure and signoff/pending, and fails only on a row that misses and is not pending (benches/stage_status.sh). Magic's error lines went with the new layout script.
     - ``make`` on a clean clone, timed in the README.
   * - E10
     - CI's spec phase is CPU-bound, with fine time steps and gmin stepping where no row needs them.
     - low
     - The settling and overload testbenches force their fine grid only to 10% past the row's limit, which cuts their time points by about a third and leaves every settle_ns unchanged to six digits at the five corners in both modes, and all 30 mismatch samples at ss_hot as well (``signoff sim`` at commit 0ed1330 against commit 020508a). opamp_gain and opamp_op close the op-amp in unity gain through two series sources with a nodeset on INN, so no point falls back to gmin stepping, and the gain keeps its sign. gain_db moved by at most 0.003 dB, and opamp_gain's CPU time fell from 12.8 to 15.2 s to 0.5 s. The mode-change diagnostics moved to ``make mode_change_detail``, which barely changes its CPU time, and a charge tolerance of 1e-15 failed at ff_cold (E6), so the top level still runs at 1e-16. Power-up in slow mode (E6) adds about 340 CPU seconds over the five corners, which takes up most of what the grid and the servo saved: ``make check`` took 10 min 10 s on eight cores on the tree of commit a38f9a5, against 9 min 45 s on the tree of commit c4af9a4.
     - .ci/run on a clean clone, timed twice in the closing note of this step; loop_pm and reset_pm still step gmin a few times a run.
   * - E11
     - Documents gave old figures as current.
     - low
     - The earlier rows of this review give their sizes at the time beside today's, the crossing table, the README and the datasheet name their runs, and the layout script reads its sizes from the netlist. The references, the clock periods, the settling band and the ideal output 0.9 - 2 (VIN - 0.9) are in benches/stage_levels.inc, which every testbench includes and the model reads. The operating-point testbench's probe copies are generated from the op-amp's netlist.
     - Reading; a test that the probe copies match the netlist, and the model's tests of the levels reader.
   * - E12
     - Comments in spice/ labelled devices without the reason.
     - low
     - Each group of the op-amp and the bias bank carries one line of why.
     - Reading.
   * - E13
     - A SPEED pulse that ends before two rising edges of CLK leaves READY high after a fast-length reset phase on the slow bias.
     - medium
     - The datasheet states that SPEED must hold through two rising edges.
     - Reading.

Review of the pair's well on VDD and M6's own bias line
-------------------------------------------------------

Moving the pair's well and giving M6 its own line were reviewed before anything was drawn on them, by a reader who took no part in the change and worked the cases from the specification on the first cut (commit 9e09d08: M6 6 x 150/2 um on a 36 uA diode, a 40 uA IBN diode, the old noise script), in ``signoff sim`` runs on the schematic netlists. The fixes were then run on the resized and drawn op-amp.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 28 27

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - W1
     - The noise estimate of that time gave 203.2 uVrms at ff_hot (192.6 before the change). The pair's gate-to-well capacitance now goes to VDD and is no longer bootstrapped by TAIL, so C_X rose from 0.42 to 0.51 pF, and IBN lost the filtering of M6's 20 pF of gate.
     - high
     - The corrected estimate (E4) gives 172.1 uVrms at ff_hot on the drawn op-amp, within the 185 uV budget at every crossing. IBN was not given a filter of its own.
     - Row noise in the crossing table.
   * - W2
     - The least gain moved to 1.3 V output, where M6 ran 262 mV of overdrive: 66.85 dB at fs, 1.7 V, 70 C.
     - medium
     - M6 at 8 x 150/2 um (1,200 um at the same current), which gives 67.83 dB at its worst crossing.
     - Row gain in the crossing table.
   * - W3
     - The pair's margin had no row, and CI's five corners never reach its worst case.
     - medium
     - Row opamp_pair_margin, at least 100 mV, in the sign-off and in the crossing table.
     - Row opamp_pair_margin.
   * - W4
     - M5 keeps 133 mV at sf, 1.7 V, 0 C, less than the 227 mV quoted for ss_cold before the change.
     - low
     - None needed. The measured figure is quoted (E1).
     - Row opamp_m5_margin.
   * - W5
     - After FAST rises, IBO took about 90 ns longer than IBN to settle within 1 mV, and the mode-change testbench did not read IBO.
     - medium
     - mode_change now reads IBO beside IBN and prints the periods each line takes to come within 1 mV of its final level. On the drawn op-amp, after the change to fast mode, IBO takes 3 periods at tt, 4 at ss_cold and 5 at ss_hot against READY's count of 4, so at ss_hot it still moves by more than 1 mV in the first period with READY high. Every sample with READY high holds 20 mV all the same (15.1 mV at tt, 10.5 mV at ss_cold and 12.7 mV at ss_hot, ``signoff sim`` of mode_change with the testbench of commit c907ef8), so READY's count was left alone. Read at the sampling instant (E6), every sample with READY high is within 2.11 mV at ss_hot and 5.43 mV at ff_hot (``signoff sim`` of mode_change at the five corners with the testbench of commit d7f8b1f). ``make mode_change_detail`` now prints the bias lines' settling outside CI, and gives IBO 3, 5, 4, 3 and 3 periods at tt, ss_hot, ss_cold, ff_hot and ff_cold.
     - Rows mode_change_error and mode_change_count; ``make mode_change_detail``.
   * - W6
     - IBO recovers from the output step with a time constant near 27 ns in fast mode.
     - low
     - None needed. Coupling from OUT into IBO speeds settling in the review's runs, and scaling the drawn wiring by 0.8 and 1.2 moves settle_ns by 0.17 ns at most (E8).
     - settle_fast at ss_hot and at the slowest crossing, with the wiring scaled.
   * - W7
     - The drawn op-amp and its planted fault still had the old topology.
     - high
     - Redrawn (E3), with the fault tying the pair's well to TAIL.
     - signoff/fresma_opamp.toml.
   * - W8
     - The slow-mode overshoot was gone on the schematic (0.06 mV at tt against 88.1 mV before), to be confirmed on the drawn op-amp.
     - positive
     - Confirmed: 0.347 mV at its worst crossing on the drawn op-amp.
     - Row overshoot_slow.
   * - W9
     - The replica stays on IBN while M6 moves to IBO, so MZ's gate follows the tail's line, not the second stage's. I6/I5 spans 1.64 to 2.04 over the corners.
     - low
     - Kept. The two lines copy one input diode in the same bank and scale together with FAST. MZ keeps at least 111.5 mV of overdrive and pm_reset at least 72.6 deg at every crossing.
     - Rows opamp_mz_overdrive and pm_reset in the crossing table.
   * - W10
     - D1 minus N1 is 89 mV at tt and 125 mV at fs, 1.7 V, 70 C, a systematic offset that the auto-zero removes.
     - low
     - None needed.
     - Row offset_sigma.
   * - W11
     - Comments in the op-amp, the bias bank and the fixture still described the old topology.
     - low
     - Rewritten with the resize.
     - Reading.
