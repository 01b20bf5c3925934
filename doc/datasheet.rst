watgro datasheet
================

watgro is a fractional-N digital PLL on SKY130 that multiplies a 50 MHz reference to 0.75 to 1.1 GHz for the clock tree of a network-on-chip. A three-stage current-starved ring DCO with capacitor bands and a current-steering fine DAC is divided by a 2/3-cascade divider and compared with the reference by a time-to-digital converter of two gated ring oscillators. The rings keep their state between windows, so the quantisation error is first-order shaped. The TDC runs either plain (the slow ring counts the whole window) or Vernier (``ref`` starts the slow ring and ``ckv``, a fixed ``t_v`` of ring cells later, the fast ring, and a mutex at each stage pair stops both where the fast ring catches up; no decision is taken at the start). A MASH 1-1 modulator dithers the divider, and the logic subtracts its predicted phase from every TDC sample before a proportional-integral filter drives the fine word.

No block is drawn yet. Every figure is from the schematic, from the loop model fitted to schematic benches, or from the logic's RTL, and the README's results table names the run it came from. The corners tt, ss_hot and ff_cold are simulated in every sign-off run, the loop bench's two runs included, the DCO and bias rows are judged at ss_cold (ss, 1.71 V, -40 °C) as well, and bandwidth and peaking at ss_cold and ff_hot (ff, 1.89 V, 125 °C), after the logic's own band search on each corner's DCO. The corners are not signed off while any row stands in signoff/pending.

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
     - 50 MHz, CMOS levels, 45 to 55% duty
   * - Output
     - 0.75 to 1.1 GHz into 200 fF
   * - Division ratio N.f
     - 15.0 to 22.0, 16-bit fraction
   * - Corners simulated
     - tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C, high R and C), ff_cold (ff, 1.89 V, -40 °C, low R and C)

Ports
-----

The IP is the analog top ``watgro_analog`` (spice/watgro.spice) and the logic ``watgro_logic`` (logic/watgro_logic.sv). The ports that the SoC sees are these.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``ref``
     - in
     - 1
     - 50 MHz reference
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low, released synchronously in each clock domain
   * - ``int_word``, ``frac_word``
     - in
     - 5, 16
     - integer and fractional part of N.f, sampled in the ``ref`` domain
   * - ``mode``
     - in
     - 2
     - 0 integer, 1 fractional (MASH 1-1), 2 reserved for the third-order modulator and refused, 3 fractional with plain TDC windows only
   * - ``standby_req``
     - in
     - 1
     - asynchronous; high requests standby
   * - ``reg_write``, ``reg_address``, ``reg_data``
     - in
     - 1, 4, 16
     - calibration register write, sampled on the falling edge of ``ref``
   * - ``reg_read_data``
     - out
     - 16
     - contents of the register at ``reg_address``
   * - ``clk_out``
     - out
     - 1
     - output clock into 200 fF
   * - ``lock``, ``lol``
     - out
     - 1 each
     - lock, and sticky loss of lock (cleared by reset or a newly accepted word)
   * - ``cfg_error``
     - out
     - 1
     - the register block holds a word out of range (below 15.0, above 22.0, or mode 2); the loop keeps its last word
   * - ``cal_fail``
     - out
     - 1
     - a calibration step timed out or ran out of range; STATUS names the step
   * - ``band_q``, ``fine_q``, ``trim_q``, ``integ_q``
     - out
     - 6, 10, 3, 16
     - the stored codes (``integ_q`` is the integrator's upper 16 bits)
   * - ``vdd``, ``vss``
     - supply
     -
     - 1.8 V and ground

Registers
---------

All registers are 16 bits wide and unused bits read zero. Reset values come from logic/reset_defaults.svh, which scripts/logic_defaults.py generates from the loop model. A port write wins over a calibration load in the same cycle. While the LMS runs it rewrites the trim, the TDC gains and the plain and Vernier offsets every window, so a port write to them holds only with ``lms_freeze`` set.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Meaning
   * - 0
     - CONTROL
     - [0] close, [1] start, [2] lms_freeze, [3] plain_only, [7:4] state (read)
     - close the loop from the loaded codes without band search, or run the start-up sequence (both pulses); state 0 bias wait, 1 search, 2 close, 3 track, 4 standby, 5 failed, 6 plain gain measurement
   * - 1
     - CODES
     - [5:0] band, [10:8] trim
     -
   * - 2
     - FINE
     - [9:0]
     - fine word (loads the filter state)
   * - 3
     - INTEGRATOR
     - [15:0]
     - integrator, 10.6 fine LSB
   * - 4, 5
     - PROPORTIONAL, INTEGRAL
     - [8:0]
     - gain codes {e[3:0], m[4:0]} of value m 2^(e-10), fine LSB per DCO period (and per cycle)
   * - 7, 8
     - GAIN_PLAIN, GAIN_VERNIER
     - [15:0]
     - 2^-16 DCO period per count
   * - 9, 10, 11
     - OFFSET_FIXED, OFFSET_PLAIN, OFFSET_VERNIER
     - [15:0] signed
     - 2^-12 DCO period: the fixed window's offset, the plain mode's ``t_off`` with its odd offset, and what is left of a Vernier window's zero once decode has removed the kill's ten stages and ``t_v``'s 4.375 stages at the Vernier gain
   * - 12
     - VERNIER_TRIM_STEP
     - [15:0] signed
     - change of both TDC gains for one trim code, written through the register port only
   * - 13
     - FINE_GAIN
     - [15:0], read only
     - DCO cycles gained over 8192 reference cycles for 256 fine LSB about the lock code, the gain that scales the loop
   * - 14
     - STATUS
     - read only
     - [0] lock, [1] lol, [2] cfg_error, [3] cal_fail, [7:4] failing step (1 band out of range, 2 search time-out, 3 fine gain out of range, 5 trim exhausted, 6 TDC gain out of range, 7 lock time-out, 8 wake time-out)
   * - 15
     - BAND_STEP
     - [9:0]
     - band step in fine LSB, measured by band search

Operation
---------

After reset the sequencer waits 50 reference cycles for the bias, then band search holds the modulus at the integer word and finds by successive approximation the band that puts N.f nearest mid-code, counting ``ckv`` edges over 256 reference cycles a band. Counts at codes 256 and 768 over 4096 cycles each give the band step and a first fine word. The DCO is concave in the fine word, so that secant differs from the gain where the loop runs by up to a sixth, and band search then counts at 128 codes either side of the first word over 8192 cycles each. The loop gains are the loop constants over this local gain, and the fine word is set from the same two counts, so the bandwidth follows the DCO at every corner and word. The whole sequence takes about 27,000 reference cycles (540 µs), against a search time-out of 30,000. The modulator then runs with the loop still open for 192 windows, in which the plain gain is measured from the change of residue between like windows, so that the phase still to be pulled in drops out. The loop closes on its proportional path alone for 24 windows, since band search has already set the frequency, and then runs at doubled bandwidth for 100 windows. The first seven windows are signed plain windows, then each window is fixed plain (from ``ref`` to ``ckv`` retimed by two DCO periods). Once the loop has settled, every other window near zero is a signed plain window that measures the fixed offset (32 of them, 16 after a trim step) and is not filtered. After that, a window that is locked and within ±25 ps of the predicted phase is Vernier. A Vernier window that catches up at the first stage pair (a reading of one stage) or not within a lap is flagged: the filter and the LMS skip it, and the next window that can still be chosen is plain.

In integer mode the Vernier gain cannot be measured at a constant modulus, so after band search the modulator runs at N + 1/256 until the Vernier gain is judged good (at most 4095 windows), and then returns to N at an edge with no modulus offset in flight. Lock is asserted only after that. A close command (CONTROL[0]) loads the gains as written and skips the plain gain measurement, the pull-in and this calibration window.

Lock is asserted after 64 cycles in which the 16-cycle mean residue stays under 50 ps. Loss of lock is raised after four raw samples in a row over 1 ns, or a clamped fine word, and held until reset or a new word.

The fine word from window k changes 50 ns after the ``ref`` edge that opened the window, a loop delay of 2.5 reference periods, for which the model designs the gains.

Standby
-------

On ``standby_req`` the output gate closes, then the divider and the DCO stop, one falling edge of ``ref`` apart, and band, fine word, trim, integrator and LMS state are held. The bias stays on. On wake the DCO restarts, the divider is released two cycles later on a ``ref`` edge and the TDC one cycle after that. The four residues that follow are not filtered. Their phase slope preloads the integrator (and steps the band if the fine word would leave its middle 80%), and the loop closes with doubled bandwidth for 100 cycles (2 µs) while loss of lock is held off. A word accepted during standby marks the stored codes invalid, so the wake runs band search before the loop closes.

Plots
-----

The lock transient of the typical-corner loop is in doc/plots/lock_tt.png and the phase noise by source at the worst corner in doc/plots/phase_noise.png. Each plot names the run that made it.
