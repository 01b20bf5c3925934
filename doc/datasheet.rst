watgro datasheet
================

watgro is a fractional-N digital PLL on SKY130 that multiplies a 50 MHz reference to 0.75 to 1.1 GHz. The results of the first build, each with the bench and corner that made it, are in the table of the README. Every figure there comes from the schematic or from the loop model fitted to schematic benches, because no block is drawn yet.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.8 V ±5%
   * - Junction temperature
     - -40 to 125 °C
   * - Reference
     - 50 MHz, CMOS levels
   * - Output
     - 0.75 to 1.1 GHz into 200 fF
   * - Division ratio N.f
     - 15.0 to 22.0, 16-bit fraction and a constant 17th bit of one
   * - Corners signed off
     - tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high R and C), ff_cold (ff, 1.89 V, -40 °C, low R and C)

Analog top
----------

``watgro_analog`` (spice/watgro.spice) wires the bias, DCO, divider, TDC and output buffer. Digital inputs are full-swing levels.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.8 V and ground
   * - ``ref``
     - in
     - reference clock
   * - ``rst``
     - in
     - TDC reset: both rings to the fixed pattern, counter cleared
   * - ``en_dco``, ``en_div``, ``en_out``
     - in
     - enables of the DCO, the divider and the output gate
   * - ``band5`` to ``band0``
     - in
     - DCO band; a higher code adds capacitance and lowers the frequency
   * - ``fine9`` to ``fine0``
     - in
     - DCO fine word; a higher code adds current and raises the frequency
   * - ``mod4`` to ``mod0``
     - in
     - divider modulus 8 to 31, loaded on the rising edge of ``ckv`` for the period that begins there
   * - ``vmode``, ``fixed``, ``realign``
     - in
     - TDC mode (Vernier, fixed-order plain, else signed plain) and ring realignment
   * - ``trim2`` to ``trim0``
     - in
     - slow-ring trim of the TDC
   * - ``ckv``
     - out
     - divider output
   * - ``sign``, ``lap4`` to ``lap0``, ``ph8`` to ``ph0``
     - out
     - TDC sign, lap count of the counted ring and its held node states
   * - ``clk_out``
     - out
     - output clock

Logic
-----

``watgro_logic`` (logic/watgro_logic.sv) holds the modulator, the TDC decode with mode select, the prediction capture and the loop filter. Its presets are parameters, set by the loop bench from block measurements at the corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Set by the loop bench from
   * - ``BAND``, ``FINE_INIT``
     - codes
     - the DCO's frequency at the corner, corrected once in an open-loop run of the whole loop
   * - ``KP``, ``KI``, ``POLE``
     - fine LSB per DCO period, per cycle, and the IIR coefficient
     - the model, for 2 MHz at the measured fine-word gain and the loop delay of 1.5 reference cycles
   * - ``STAGE_PS``
     - ps per slow-ring stage
     - fixed-mode windows of the TDC at two delays
   * - ``FIXED_OFFSET_PS``
     - ps
     - the TDC's offset plus the divider's retiming of ``ckv_late`` (two DCO periods and a clock-to-output delay)
   * - ``TDCO_PS``
     - ps
     - the DCO period at the preset
   * - ``LOCKED``
     - bit
     - held at 0, because lock detection is not built

The fine word changes 1.5 reference cycles after the ``ref`` edge that opens a window. In lock the TDC runs in fixed plain mode, from ``ref`` to ``ckv`` retimed by two DCO periods, so the counted ring always runs forward and its quantisation error stays first-order shaped.
