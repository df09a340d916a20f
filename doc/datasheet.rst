Fresma datasheet
================

Fresma is a switched-capacitor sampling stage with a gain of minus two for SKY130 at 1.7 to 1.9 V and 0 to 70 C. It follows the electrode multiplexer of a wearable biopotential chip and hands each channel to the ADC within one multiplexer slot. At the end of every amplify phase its output is

.. code-block:: text

   VOUT = VREF09 - 2 (VIN - VREF09)

so that an input from 0.7 to 1.1 V gives an output from 1.3 to 0.5 V. The stage auto-zeroes its op-amp in every reset phase, so the op-amp's offset and low-frequency noise do not reach the output. The SPEED pin selects fast mode (5 MHz clock, 64 electrodes) or slow mode (1.25 MHz clock at a quarter of the bias, 16 electrodes).

The IP is delivered as hand-written SPICE on the kit's devices, with the op-amp drawn in Magic and the controller in SystemVerilog, placed and routed in the kit's sky130_fd_sc_hd cells.

Pins
----

The top level is the subcircuit ``fresma`` in spice/levels/fresma.spice.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - CLK
     - input
     - stage clock, low in reset and high in amplify, 50% duty cycle
   * - SPEED
     - input
     - high for fast mode, asynchronous to CLK
   * - RST_N
     - input
     - reset of the controller, active low
   * - IBIAS
     - input
     - bias current into the pin
   * - VIN
     - input
     - signal from the multiplexer, moved only while CLK is low
   * - VREF06, VREF09
     - input
     - 0.6 V (the op-amp's input level) and 0.9 V (the signal reference)
   * - VOUT
     - output
     - the sample, valid at the sampling instant
   * - PS, PSB
     - output
     - the next stage's sampling phase and its complement
   * - READY
     - output
     - high while the samples at VOUT are valid, for changes of SPEED that last through two rising edges of CLK

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply
     - 1.7 to 1.9 V
   * - temperature
     - 0 to 70 C
   * - clock
     - 5 MHz in fast mode, 1.25 MHz in slow mode, edges of about 1 ns
   * - IBIAS
     - 10 uA
   * - input range
     - 0.7 to 1.1 V, from a source of up to 2 kOhm
   * - output load
     - the next stage's sampling switch and 1 pF

The references must come from sources of about 100 Ohm or less. VIN must be settled before CLK rises and must not move while CLK is high.

Timing
------

Each clock period has a reset phase (CLK low) and an amplify phase (CLK high). The clock generator derives the switch phases from CLK with non-overlap gaps (rows clock_gap_rise and clock_gap_fall), so the amplify phase starts a few nanoseconds after CLK rises (row clock_to_p2). The settling rows count from CLK's edge, so this delay is part of them. The output settles in the amplify phase and is sampled by the next stage on PS and PSB.

The sampling instant is PS's fall, a fraction of a nanosecond after the 50% point of CLK's fall (figure sample_delay_ns of bench clocks). The stage's own amplify switches open only after the next stage's switch is fully off (row clock_sample_margin), because their charge would otherwise move the sample by tens of millivolts. Your next stage must therefore sample on PS and PSB rather than on CLK. Between samples the output drops to about 0.6 V while the op-amp is auto-zeroed.

Mode changes and READY
----------------------

The controller synchronises SPEED and changes the bias (FAST) only at the start of a reset phase. The clock's rate must follow SPEED at once. READY goes low as soon as SPEED differs from FAST and stays low for READY_PERIODS clock periods after FAST changes, so the samples taken while the bias, the replica and the output settle are marked invalid. READY covers a change of SPEED that lasts through two rising edges of CLK. A shorter SPEED pulse does not move FAST, but the clock phases that it spans already run at the other mode's length on the old bias. In slow mode such a phase is too short for the stage, READY is high for the sample that follows, and that sample can miss the 20 mV. Hold SPEED at each new level through at least two rising edges of CLK. After RST_N is released, READY also stays low for the count, which covers the first sample after power-up, when the summing node still holds an arbitrary charge. The controller is described in doc/controller.rst.

Two testbenches check READY on the top level. mode_change switches SPEED from fast to slow and back, with the clock's rate following it, and power_up ramps the supply, the references and the logic levels from zero in 2 us, once in each mode. Every sample taken with READY high is read at the sampling instant (VOUT where PS has fallen to 90% of the supply) and must lie within 20 mV of 0.9 - 2 (VIN - 0.9) (rows mode_change_error and power_up_invalid). The testbench's next stage holds each sample on about 1 pF behind a plain switch, whose charge moves the held value by up to about 18 mV near 1.3 V, so the held value is only reported (mode_change_held and power_up_held). In ``signoff sim`` runs of both testbenches at the five corners on commit d7f8b1f, the worst sample with READY high was 5.43 mV off at the sampling instant (mode_change at ff_hot) and 18.45 mV off as held (power_up in fast mode at ff_cold).

The row mode_change_count holds the count at exactly 4 periods. The function rows alone would not catch a shorter count, because only the first sample after FAST moves lies more than 20 mV off, and READY is low for that sample with any count of 1 or more. A scratch copy with READY_PERIODS at 1 and its gate netlist regenerated met mode_change_error at every corner (9.78 mV at worst, at ff_hot, in mode_change at the five corners on the testbench of commit 310b36f).

``make mode_change_detail`` runs mode_change outside CI and prints, sample by sample, how the output, the bias lines IBN and IBO and the replica gate settle after each change, and how many periods the output takes to come within 20 mV of its ideal value and each of the other three within 1 mV of its final level.

Using the IP
------------

Include the top level and give the simulator the kit's models and the cells of the library (spice/*.spice and the kit's sky130_fd_sc_hd subcircuits):

.. code-block:: spice

   .include spice/levels/fresma.spice
   Xstage vdd vss clk speed rst_n ibias vin vout vref06 vref09 ready ps psb fresma

The op-amp's layout is drawn by ``make layout`` into build/mag. The other blocks are schematics with estimated wire loads. The testbenches under benches/ show every pin driven as the results below assume: CLK through 50 Ohm with 1 ns edges, VIN through 2 kOhm with 5 ns edges, the references through 100 Ohm, and IBIAS with 10 MOhm beside it.

Results
-------

.. include:: datasheet_tables.rst

Noise estimate
--------------

ngspice has no periodic noise analysis, so the noise row is an estimate from .noise (model/noise.py, bench noise). The script runs .noise on the stage held in reset and held in amplify at the corner, and integrates each device's density. The reset run is read as the charge on X over C_X, which is what S_az freezes when it opens, and is referred to the input by C_X / Cs. The amplify run is read at the held sample, the voltage on the next stage's 1 pF capacitor behind its switch, and is referred to the input by Cf / Cs. Every device of the two runs falls in exactly one part, and each part enters the sum once. The op-amp's parts are weighted by 1 - cos(2 pi f T), with T half a clock period, because the auto-zero subtracts the noise that the two phases share. The switches' kT/C is inside their own parts, because their densities integrate to it through the real loop. With the op-amp holding X in reset, that share is smaller than the kT C_X / Cs of a passive reset, which the script prints beside it for comparison.

The row is the noise that the stage adds to a noiseless input. The testbench's 2 kOhm source stands for the multiplexer, so its share is printed apart and left out of noise_uvrms. The next stage's switch is treated the same way, because its noise is the next stage's own sampling kT/C. The script also prints the sum with both, which you can use in a budget of the whole channel.

.. list-table::
   :header-rows: 1

   * - Part (uVrms at the input)
     - tt
     - ff_hot
   * - op-amp and bias frozen on X
     - 78.7
     - 96.0
   * - switches, R_az and VREF09 frozen on X
     - 45.1
     - 53.3
   * - op-amp and bias in the held sample
     - 110.2
     - 131.8
   * - switches in the held sample
     - 15.2
     - 14.7
   * - noise_uvrms (row noise)
     - 143.56
     - 172.14
   * - source resistor, not counted
     - 32.6
     - 37.4
   * - next stage's switch, not counted
     - 23.6
     - 25.7
   * - the stage with both
     - 149.10
     - 178.03

The table comes from bench noise in ``make crossings`` on the tree of commit 282dbff (the drawn op-amp, extracted). The estimate assumes that VREF06 and VREF09 are noiseless sources behind 100 Ohm each, as the testbench drives them, and that IBIAS is a noiseless 10 uA with 10 MOhm beside it. The two 100 Ohm resistors account for 24.4 uV of 144.6 uV at tt and 28.2 uV of 174.6 uV at ff_hot (``signoff sim`` of bench noise on the schematic netlists of commit 9e09d08 with the script of commit 53392f5). If your references carry more noise than that, you must add the difference. Noise on VREF09 is frozen with the charge on X. Noise on VREF06 below about 1 MHz is cancelled by the auto-zero, and above it reaches the input like the op-amp's own.

The held sample depends on the next stage's switch, which band-limits the op-amp's output noise. A next stage with a wider sampling bandwidth sees more of it, up to the value at OUT (147.8 uV instead of 134.3 uV for the op-amp's amplify part at ff_hot, the first read at OUT by the script of commit 9e09d08 on the same schematic netlists). The bias bank's 51 kOhm gate filter is a res_xhigh_po, whose body makes no noise in ngspice. A scratch copy with a plain 51 kOhm resistor in its place gave 144.83 uV at tt against 144.64 uV.

Figures not met
---------------

None. Every row is met at the five sign-off corners, and every row that doc/crossings.rst runs at the crossing corners is met there too. signoff/pending is empty.

Curves
------

.. figure:: settling.png

   The output in the fast-mode amplify phase of the step from 0.5 to 1.3 V, at tt and ff_hot (settle_fast, from ``make plots`` on the tree of commit c4af9a4).

.. figure:: settling_band.png

   The same step against its final value, with the 0.8 mV band of the settling rows (the same run).

.. figure:: loops.png

   Loop gain and phase of the amplify loop (output at 0.9 V) and the reset loop at tt, in both modes (loop_pm and reset_pm, the same run).

.. figure:: noise_density.png

   Noise density at tt in the reset phase (charge on X over C_X) and the amplify phase (held sample), for the op-amp with its bias and for the stage's switches (noise, the same run). The testbench's source and the next stage's switch are left out, as in the row.

Model
-----

The Python model in model/fresma_model.py gives the end-of-phase output from the stage's equations. The settled output comes from the charge balance on the summing node with the op-amp's DC curve, which carries the finite-gain error 1/(1 + A beta). The approach to it follows the amplify loop, fitted as T(s) = K (1 + s/z) / (s (1 + s/p) (1 + s/(w Q) + s^2/w^2)) up to three times its crossover. The zero z and the pole p belong to the input branch, where Cs meets X through S_in and the source resistance, and the fit ties p to z through C_X / (C_X - Cs). The pair w, Q holds the op-amp's poles beyond the dominant one. The loop is fitted at the three output levels of loop_pm (0.5, 0.9 and 1.3 V) and taken at the level that a sample settles to.

Amplify starts at the output level that the pedestal run shows as P2 rises. When S_fo closes, X and L, floating on Cs, follow F's step through Cf, so L starts near VREF09 + Cf (start - VREF09) / (C_X - Cs) whatever VIN is and then charges towards VIN through the source. The op-amp's first stage integrates the error at X no faster than the slew rates, which come from a transient of the stage held in amplify with the input stepped 0.4 V past both ends of its range in 1 ns.

The model takes every parameter from block simulations that its testbench (model/bench.py, bench model) makes at the same corner: the gain curve from opamp_gain, the loop from loop_pm, the slew rates from the transient above, the capacitors, beta and the noise from the noise estimate, and the clock delays, the start level, the pedestal and the reset's relaxation from a settling run of the stage with VIN at VREF09 (the pedestal run, three samples at VREF09 and the fourth at 0.7 V).

The pedestal is measured, not predicted. It is what the pedestal run's three samples at VIN = VREF09 leave beyond the model, averaged, and it holds the charge that S_az and its dummy put on the summing node together with the clock feedthrough. The model adds it to every sample. Its values at the mode's own clock are:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
   * - pedestal (mV)
     - -1.079
     - -1.345
     - -0.508
     - -5.399
     - -1.289

(``signoff sim`` of bench model at the five corners, fast mode, commit ab16c1c.)

The reset's relaxation is measured in the same way. The pedestal run writes X over each reset, and the model reads from it what is left on X when S_az opens, per volt of the previous output above the unity-gain level. A faster clock closes S_az for half the change in period less, and the model carries what is then left into the next sample, scaled by the previous output. It is read after samples at VREF09 only, and a linear scale overstates it after outputs far above 0.9 V.

The testbench runs the transistors' settling sequence at the mode's own clock and again at 8 MHz, and judges the model on three figures:

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - model_agreement
     - end_error_mv, the largest distance between the model and the transistors over the four samples at the sampling instant
     - 1 mV
   * - model_settle
     - settle_error_pct, 100 abs(model_settle_ns - circuit_settle_ns) / circuit_settle_ns, both times taken from the fourth CLK rise to the last exit from the 0.8 mV band
     - 10%
   * - model_agreement_8mhz
     - end_error_8mhz_mv, as end_error_mv with the same sequence at an 8 MHz clock, where the samples are read before they settle and after a shortened reset
     - 1 mV

Every parameter of the 8 MHz comparison, the pedestal included, comes from the runs at the mode's own clock, so the figure is a prediction. The bench runs in fast mode only.

.. list-table::
   :header-rows: 1

   * - Corner
     - model_settle_ns
     - circuit_settle_ns
     - settle_error_pct
     - end_error_mv
     - end_error_8mhz_mv
   * - tt
     - 53.94
     - 52.72
     - 2.30
     - 0.050
     - 0.183
   * - ss_hot
     - 68.38
     - 65.88
     - 3.79
     - 0.092
     - 0.180
   * - ss_cold
     - 66.06
     - 63.43
     - 4.13
     - 0.076
     - 0.339
   * - ff_hot
     - 46.88
     - 46.55
     - 0.72
     - 0.191
     - 0.157
   * - ff_cold
     - 43.85
     - 43.51
     - 0.78
     - 0.153
     - 0.268

(The same run.) In slow mode, which only ``make sweeps`` runs, the model settles in 98.4 ns at tt against the transistors' 80.0 ns (bench model_sweep at tt, commit ab16c1c), so slow-mode settling times from the model are not to be relied on.

The plots below come from an earlier model on the op-amp before its resize and have not been redrawn. That model took every reset as complete, and its distance from the transistors grew beyond 5 MHz. The present model meets the transistors at 8 MHz within 0.34 mV in fast mode at the five corners (the run above) and within 0.67 mV in slow mode at tt (bench model_sweep at tt, commit ab16c1c).

.. figure:: model_agreement.png

   The model minus the transistors for every sample of the settling sequence, at the five corners in both modes (bench model_sweep of ``make sweeps``, run on the tree of commit 96f30a6 with the model added, on the op-amp before its resize for the noise row, and not rerun since).

.. figure:: sweep_input.png

   The model's end-of-phase error against 0.9 - 2 (VIN - 0.9) over the input range, at the five corners in both modes (the same run).

.. figure:: sweep_clock.png

   The model's end-of-phase error over clock rates from 1 to 8 MHz (the same run).

.. figure:: model_agreement_clock.png

   The largest distance between the model and the transistors at each clock rate (the same run). It stays under 1 mV up to 5 MHz in fast mode and at 1.25 MHz in slow mode, and grows beyond, where the reset phase no longer settles.

Layout
------

.. figure:: fresma_opamp_layout.png

   The op-amp with its compensation, 181.8 by 107.7 um (19,581 um2), drawn by layout/fresma_opamp.tcl from the kit's device generators and the sizes in spice/fresma_opamp.spice (``make layout_png`` at commit 282dbff). M6 runs along the top with the PMOS row of the bias diodes, M5, M10 and the switch below it, the pair sits in its own ring beside the NMOS band, and Cc_b is a 2 x 3 array on the right with Cc_a under it.

The op-amp passes DRC in KLayout and Magic and LVS in netgen, and its extracted netlist (capacitance only) stands in every simulation that holds it.
