Controller
==========

The controller sets the bias mode of the stage (FAST) from the asynchronous SPEED pin and tells the ADC which samples are valid (READY). It is written in SystemVerilog (rtl/fresma_ctrl.sv), placed and routed in the kit's standard cells by the stock OpenROAD flow, and its routed gate netlist is simulated as transistors with the core in the top level, spice/levels/fresma.spice.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the stage clock (CLK), low in reset and high in amplify
   * - rst_n
     - input
     - reset, active low, asserted asynchronously
   * - speed
     - input
     - the SPEED pin, asynchronous to clk
   * - fast
     - output
     - selects the fast-mode bias in fresma_bias (FAST)
   * - ready
     - output
     - high while the samples at the output are valid, for changes of speed that last through two rising edges of clk

The top level has the ports VDD VSS CLK SPEED RST_N IBIAS VIN VOUT VREF06 VREF09 READY PS PSB. It holds fresma_core and fresma_ctrl, which share CLK, and the controller drives the core's FAST.

Operation
---------

SPEED passes through two flip-flops on the rising edge of clk. FAST takes the value of the second one at a falling edge of clk, which starts a reset phase, so the bias never changes inside an amplify phase. FAST therefore follows SPEED 1.5 to 2.5 periods of the new clock after SPEED moves.

READY is held low for READY_PERIODS clock periods after every change of FAST. The count starts at the falling edge that moves FAST, and READY rises at the rising edge READY_PERIODS and a half periods later, at the start of an amplify phase. The ADC samples at the fall of CLK, so READY is steady whenever it is read, and the samples of the READY_PERIODS amplify phases that follow a change of FAST are all marked invalid.

The clock changes rate at the moment SPEED changes, while the bias follows only when FAST moves (review case C1). READY is therefore pulled low by a gate as soon as SPEED differs from FAST, within a few gate delays and in the same clock period. At the next rising edge the first synchroniser stage clears the READY register, half a period before FAST can move, so the gate never sees both of its inputs switch at once. The count that starts at the change of FAST then keeps READY low. A SPEED pulse too short to reach the second flip-flop pulls READY low only while it lasts, and FAST does not move. READY does not cover such a pulse, because the phases that it spans run on the old bias (datasheet, Mode changes and READY).

.. list-table::
   :header-rows: 1

   * - Register
     - Clock edge
     - Reset value
     - Function
   * - reset_pipe (2 bits)
     - rising
     - 0
     - releases the reset of every other register
   * - speed_meta, speed_sync
     - rising
     - 0
     - two-stage synchroniser on SPEED
   * - fast
     - falling
     - 0
     - the FAST output
   * - remaining
     - falling
     - READY_PERIODS
     - periods left before READY may rise
   * - ready_held
     - rising
     - 0
     - READY before the gate with SPEED and FAST

Reset
-----

RST_N low clears every register at once, so FAST and READY are low within a gate delay, whatever the clock does. The reset is released at the second rising edge of CLK after RST_N rises, so every register leaves reset in step with the clock. READY then stays low for READY_PERIODS periods. If SPEED is high, FAST rises two and a half periods after the release and the count starts again from there. The first sample after power-up, taken while X still holds an arbitrary charge, is covered in either case.

The count
---------

The count is the parameter READY_PERIODS in rtl/fresma_ctrl.sv, now 4. It was set from the testbench mode_change, which changes SPEED both ways with the clock and checks every sample taken while READY is high. At every corner the bias line and the replica gate were within 1 mV by the first sample after FAST moved, and only that first sample could miss the function limit (33.2 mV at the sampling instant after FAST rose at ss_hot, 2.8 mV one sample later, in ``signoff sim`` runs of mode_change at the five corners on the tree with which the count of 4 was committed). One period is therefore needed, and 4 leave three spare while keeping the slow-mode outage short. The filter later added to the bias bank's mirror gates slows the bias line: after FAST rises it comes within 1 mV of its final level only at the fourth or fifth sample (ss_hot and ff_cold, schematic runs of mode_change on the resized op-amp), but every sample from the second on was within the function limit at the sampling instant, so the count of 4 stands. The row mode_change_count holds the count that the gate netlist gives to 4. After you change the count, run the flow and the netlist script again:

.. code-block:: sh

   bash flow/ctrl_flow.sh
   python3 flow/gates_to_spice.py

The gate netlist records the count that it was made with, and tests/test_ctrl.py fails while it differs from the RTL.

Verification
------------

``bash rtl/ctrl_sim.sh`` compiles and runs two testbenches in Icarus and prints ``failures`` and ``unknown_outputs`` (rows ctrl_bench and ctrl_reset). It works in $SIGNOFF_DIR when that is set, and in build/ctrl/sim otherwise.

The testbench rtl/fresma_ctrl_tb.sv holds a cycle-based reference model of the behaviour above and checks both outputs 0.2 ns after every clock edge, every change of SPEED and every change of RST_N. SPEED changes 400 times at seeded random times, from 1 ns to 12 us apart, so that changes land in either phase, inside the count and after it, and as pulses shorter than a period. The clock changes rate at once with SPEED, and RST_N is pulsed three times during the run. The run lasts 6000 clock periods and fails if fewer than 20 rises of FAST, falls of FAST, rises of READY or changes of SPEED with READY high were seen.

The reset test rtl/fresma_ctrl_reset_tb.sv drives every input unknown, asserts the reset while the clock is still unknown, and then starts the clock with SPEED low in one controller and high in another. It counts every unknown output, sampled each nanosecond from the assertion of the reset on, and checks that both controllers end in their mode with READY high.

The planted fault tests/faults/ready_ignores_speed.patch makes READY follow the count alone, as it would without case C1. The testbench reports 703 failures on it.

tests/test_ctrl.py runs both testbenches, applies the fault to a copy and checks that it is caught, and runs both testbenches again on the gate netlist in spice/levels/fresma_ctrl.spice, read back into Verilog on the kit's functional cell models (zero delay).

Implementation
--------------

flow/ctrl_flow.sh runs the stock OpenROAD-flow-scripts flow for sky130hd with flow/config.mk and the constraints flow/fresma_ctrl.sdc, keeping its output in $SIGNOFF_DIR or build/ctrl/flow. It then times the final database again in OpenROAD (flow/ctrl_timing.tcl) and prints ``violations`` (routing and antenna), ``setup_slack_ns`` and ``hold_slack_ns``. The flow repairs at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) views of the kit, which bracket the stage's supply and temperature range, and the constraints carry derates of 5% on cells and wires, early and late. Both corners use the one set of parasitics that the flow extracts at nominal RC.

The clock is constrained at 200 ns, the fast-mode period, and the registers on the falling edge get half of it. SPEED and RST_N have no timing to the clock. Their paths are bounded to 30 ns from the pin, which leaves 10 ns from SPEED to READY after the 20 ns output delay, and they have no hold check.

The results below come from ``make ctrl`` with the count of 4, on the tree of commit db03cb1. The CI run at that commit printed the same violations and slacks.

.. list-table::
   :header-rows: 1

   * - Result
     - Value
   * - cells, without fill and taps
     - 35, of which 9 registers
   * - die
     - 60 x 60 um
   * - routing and antenna violations
     - 0
   * - worst setup slack
     - 8.462 ns at the slow corner (the bound from SPEED to READY)
   * - worst hold slack
     - 0.161 ns at the fast corner
   * - time of the flow
     - 94 s on two cores, with the netlist script (``make ctrl``)

Gate netlist
------------

flow/gates_to_spice.py reads the routed netlist, the placement and the extracted parasitics of the flow and writes spice/levels/fresma_ctrl.spice. Each cell becomes an instance of the kit's own subcircuit, with its supply and well pins on VDD and VSS, and each net carries its extracted wire capacitance to VSS. Fill and tap cells are left out, because their subcircuits in the kit hold no device. Note that the kit's cell netlists give their transistors no junction areas.

Top level
---------

The top level simulates in ngspice with every block as transistors. Two testbenches run it at every corner:

.. list-table::
   :header-rows: 1

   * - Testbench
     - What it does
     - Rows
   * - mode_change
     - Runs fast, slow and fast again, with SPEED and the clock's rate changing together, and VIN alternating about 0.9 V so that a stale sample is off by at least 320 mV. Every sample taken with READY high is compared with 0.9 - 2 (VIN - 0.9) at the sampling instant.
     - mode_change_error, mode_change_checked, mode_change_count, and mode_change_held (stretch)
   * - power_up
     - Ramps the supply, the references, the clock and SPEED from 0 over 2 us, with X starting at 0.4 V and RST_N released in the first reset phase after the ramp, once in fast mode (SPEED high, 5 MHz) and once in slow mode (SPEED low, 1.25 MHz). Every sample with READY high must be within 20 mV at the sampling instant, and no fall of CLK may find READY high while the supply ramps.
     - power_up_invalid, and power_up_error and power_up_held (stretch), each in both modes

The rows judge each sample at the sampling instant. The sample that the testbench's next stage holds includes that stage's own switch pedestal, which adds 10 to 25 mV at outputs near 1.26 V, so it is reported beside the row (mode_change_held) and gates nothing.

The flip-flops of the gate netlist need ``.options chgtol=1e-16`` in every top-level testbench. With ngspice's default charge tolerance the simulator stepped over whole clock edges, and the count jumped (from 4 to 6, or from 8 to 0) and FAST moved a period early. The option costs about 2.5 times the run time, about 2.5 minutes for mode_change at tt on one thread. A charge tolerance of 1e-15 let READY rise two periods early at ff_cold (design failure notes, Charge tolerance of 1e-15 on the top level).

A short count is caught by these testbenches only where it matters to the stage. In scratch copies, a count of 2 that does not restart when FAST moves gave one invalid sample in power_up at ss_hot (21.7 mV with READY high) and 24.58 mV in mode_change, and a count of 1 with RST_N released during the ramp gave one invalid sample at tt. A count of 1 with the reset released after the ramp passes, because one period is all that the stage needs.
