Controller
==========

The controller is not built yet. This page gives the behaviour it must have, so that its RTL, its testbench and the mode-change bench are written against one description.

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
     - asynchronous reset, active low
   * - speed
     - input
     - the SPEED pin, asynchronous to clk
   * - fast
     - output
     - selects the fast-mode bias in fresma_bias (FAST)
   * - ready
     - output
     - high while the samples at the output are valid

Operation
---------

SPEED passes through a two-flop synchroniser on the rising edge of clk. FAST takes the synchronised value only at the start of a reset phase (the falling edge of clk), so that the bias never changes inside an amplify phase. After reset, READY stays low for a fixed count of clock periods, which covers the first sample after power-up, when X still holds an arbitrary charge.

The clock frequency follows the SPEED pin at once, while the bias follows FAST a few periods later. READY must therefore go low in the same clock period in which SPEED first differs from FAST (asynchronously, or from the first synchroniser stage), and stay low until the count that starts at the change of FAST has run out. Otherwise about two amplify phases of 100 ns run at the slow bias with READY high, and their samples are some 40 mV short of their final values.

The count is set by the mode-change bench as the time the bias, the replica and the output need to settle after FAST changes. That bench must check every sample taken while READY is high, in both directions of the change.
