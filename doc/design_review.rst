Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers who took no part in it read the requirements and the plan, worked concrete cases through it by hand (headroom, range, stability at the worst corner, the logic's sequences and the CPU time of the longest run) and reported the faults they could show. Nothing was simulated in the review itself. A second reading of the plan added case C1. The table keeps each finding with its fix and the run that covers it.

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
     - The pair is pfet_01v8_lvt in an n-well tied to its common source, and M5 is sized for an abs(Vdsat) of 0.12 V or less.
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
     - Cu is 0.6 pF and Cc 2.4 pF, and the model adds kT C_X / Cs squared. Cu goes to 0.75 pF if the sum from .noise exceeds 185 uV at any corner.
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
     - The case was confirmed at the stage level by running the fast settling bench with the slow bias (``signoff sim signoff/fresma.toml settle_fast --corner tt --at speed=0`` at commit fe0a872, schematic netlists). The fourth sample ends its 100 ns amplify phase at 1.562 V against 1.305 V final (function_mv 262 mV), worse than the review's estimate, because the slow-bias output overshoots after slewing. The controller and its mode-change bench are not built yet, so the case stands in signoff/pending as mode_change_ready.
