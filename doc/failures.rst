Design failures
===============

Each failure met while building the first loop is kept here with its cause and fix. The runs named are schematic runs at the corner given.

Loop and benches
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A Verilog ``posedge`` fired twice on every rising edge of a clock passed into d_cosim.
     - With ``in_low`` below ``in_high`` the ``adc_bridge`` passes X between them, and 0 to X to 1 is two positive edges.
     - Every bridge into the logic uses one threshold (``in_low = in_high = vdd/2``).
   * - In the loop deck the fine word, the modulus and ``tdc_rst`` read 0 from the start, while the band was right. The divider then divided by 8.
     - The logic's registers reset on an edge. ``rst_n`` started low and no falling edge of ``ref`` came before its release, so the registers stayed unknown, which the bridges drive as 0. Only the band, a constant, was defined.
     - The loop deck raises ``rst_n`` at power-up and drops it at 1 ns, so the reset has an edge.
   * - The loop bench's fixed-mode offset came out at -13.8 ns.
     - The divider's ``out_late`` makes one rising edge at power-up, before ``out`` has risen at all, and the first rising edges of the two were paired.
     - Each ``ckv`` edge is paired with the first ``ckv_late`` edge after it.
   * - Reads of the TDC's outputs after the first window failed as "out of interval".
     - A ``meas`` named after a node (``lap4``) makes a vector of that name, and ``v(lap4)`` then reads the one-point vector, not the node.
     - Measures are named apart from nodes (``read_lap4``).
   * - Ten loop cycles at ss_hot ran at 1,149 s with a 10 ps step.
     - The bridges to the logic cut the truncation tolerance to a seventh for the whole circuit, and a 10 ps step is five times finer than 50 steps a DCO cycle need.
     - ``xtrtol=7`` keeps the default tolerance that the calibration decks use, and the loop bench's decks use a 20 ps step and KLU. The same ten cycles then took 611 s.
