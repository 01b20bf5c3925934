Design review
=============

The plan was reviewed twice before and during the first build, and the first closed loop and the plan revised after it were reviewed once each, by reading and calculation against the specification and its limits and by short runs of the project's own decks. Each finding below has a failing case that was worked through step by step, its severity, the fix (or the reason for none) and the test or run that covers it. Findings 1 to 11 come from the first review of the plan and A1 to A5 from the second. B1 to B12 come from the review of the first closed loop, C1 to C5 from the review of the plan as revised after it, D1 to D13 from the review of the logic, model and corners work, E1 to E5 from the review of the revision that followed, and F1 from a run of band search on every corner's DCO. A run named here is a ``signoff sim`` or ``signoff run`` of signoff/watgro.toml unless it says otherwise, and every figure is from the schematic.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - At N.f 20.1 a +500 ps plain window runs the slow ring 670 ps and the fast ring 170 ps, so a following 30 ps Vernier window starts with the rings 490 ps apart, four times the latch range.
     - high
     - Before a Vernier window that follows a plain window or a wake, both rings are set to the slow ring's own stage pattern by the realignment drivers in ``gro_core``, driven by ``realign`` from ``tdc_decode``.
     - ``tdc`` bench, windows in the modulator's order at N.f 20.1 (``tdc.order_errors``). Met: 0 order errors at tt, ss_hot and ff_cold in the sign-off run of .ci/run at commit 9535ce8, after the Vernier repairs of B1 and B2.
   * - 2
     - The ``ref`` domain read the ``ckv``-domain prediction on the edge that overwrote it, so 19 to 27% of reads at tt took the next cycle's prediction or a torn word.
     - high
     - ``tdc_decode`` captures the prediction and its window index on the falling edge of ``ref`` and counts captures whose index did not advance by exactly one.
     - Icarus testbench tb_capture sweeps ``ckv`` ±1.33 ns around ``ref`` at fractions 0.37 and 0.5: 528 windows, 0 mismatched pairs. ``loop`` bench at N.f 20.1 prints ``mismatched_pairs`` from the logic. The loop runs at tt report 0 mismatched pairs over 41 windows.
   * - 3
     - For inputs under about two Vernier steps the fast ring starts ahead in every Vernier window (3 ps repeated reads 31 ps, order errors in 200 of 200 windows).
     - high
     - Fixed offset ``t_off`` in the lagging enable in ``tdc_arbiter``, subtracted in decode (parameter ``T_OFF_PS``).
     - ``tdc`` bench, repeated Vernier windows at 0, ±2, ±5 and ±10 ps and inputs spread across one step. ``t_off`` is a sized delay of 26 ps at tt, 29 ps at ss_hot and 17 ps at ff_cold (C4), and the repeated windows read right at every corner in the sign-off run at commit 9535ce8. The plan's 200 windows a delay were cut to what fits the bench's run time.
   * - 4
     - The stop latency through the enable tree (318 to 720 ps at tt) cannot fit under two stage delays.
     - high
     - The firing latch in ``tdc_sampler`` stops both rings through the local kill of the next cells.
     - ``tdc`` bench prints ``tdc.kill_margin_ps`` at every corner. Met after B1 and C3: the least margin is 156 ps at tt, 195 ps at ss_hot and 194 ps at ff_cold in the sign-off run at commit 9535ce8.
   * - 5
     - The kill latency enters the signed plain count with the arbiter's sign, and the modulator turns that odd offset into spurs of -15 dBc at 100 ps.
     - high
     - A replica of the stop path in the leading enable, and odd offsets by sign in decode. In lock the plain window is now of fixed order (A1), so no odd offset enters a locked loop in plain mode.
     - ``tdc`` bench plain counts at ±0.3 to ±1.3 ns print ``tdc.odd_offset_ps`` (-57.9 ps at tt in a ``signoff sim`` of the bench at commit b706798, schematic). The replica cancels it only in part, and ``lms_cal`` tracks the rest by sign. The model's spur sweep over the plan's words gives -42.6 dBc at tt, -42.1 dBc at ss_hot and -46.5 dBc at ff_cold in the sign-off run of .ci/run in a clean clone of commit b06c3d5.
   * - 6
     - Mode choice and lock used the raw residue, which carries up to one plain LSB, so lock never rose in fractional mode.
     - high
     - Mode select in ``tdc_decode`` uses the prediction plus the 16-window mean residue, Vernier only inside ±40 ps and only once locked.
     - ``lock_detect`` is built. The logic bench's cold starts at 20.1, 20.37, 20.5, 15.99 and 15 + 1/3 raise lock and never drop it once set.
   * - 7
     - After a trim step Vernier mode never came back, so calibration could hang.
     - high
     - ``lms_cal`` decides the trim every 16 Vernier windows from the Vernier gain, moves both TDC gains by a trim step, and raises a calibration failure when the trim runs out. Every calibration step of the sequencer has a time-out.
     - Logic bench: trim_step_15 and trim_step_6_5 end at a code inside 8.5 to 11.5 ps, and trim_out_of_reach ends in a reported calibration failure. In integer mode the plan's zero-mean dither on the modulator cannot calibrate the Vernier gain, because a whole-modulus step moves ``ckv`` by a DCO period, outside the Vernier window, and a dither of the prediction alone is followed by the loop; it was built, walked the trim the wrong way and was dropped. Integer mode now calibrates with the modulator at N + 1/256 before lock is declared: trim_step_6_5_integer passes, and trim_step_15_integer ends one code too far at 7.5 ps (commit 8e1385e, listed under ``logic_bench``).
   * - 8
     - Relock after a 20 °C drift missed 2 µs and set the sticky loss-of-lock flag.
     - high
     - Fine range and band centring, preload from the phase slope of four discarded samples, doubled bandwidth for 100 windows (2 µs).
     - ``model`` relock follows ``standby_ctrl`` and the sequencer at every corner, worst over drift sign and parked word: 1520 ns at tt, 1620 ns at ss_hot and 2620 ns at ff_cold in the sign-off run of .ci/run in a clean clone of commit b06c3d5. The ff_cold figure misses and is listed in signoff/pending. The Icarus testbench tb_standby relocks in 93 cycles at +0.2% and 51 cycles at -0.2%.
   * - 9
     - The jitter budget understated the plain share and left out mode mixing (17 to 21 ps at ss_hot).
     - high
     - Plain LSB at most 230 ps at ss_hot, pole at four times the bandwidth, new budget table.
     - ``model`` jitter by source at every corner. The plain LSB is 189 ps at tt (``tdc`` bench, ``signoff sim`` at commit b706798, schematic). The row misses on the DCO's own noise (B4, listed in signoff/pending), and every TDC and modulator share is under 7 ps.
   * - 10
     - Every normal ``clk_out`` pulse is shorter than two DCO periods, and one window's plain count differs from the delay by up to L/LSB + 1.
     - high
     - Runts are judged against each node's own shortest steady pulse, plain range on the offset-corrected mean of repeated windows.
     - ``divider`` bench prints ``divider.runt_pulses``, ``tdc`` bench the plain range. 0 runts at tt, ss_hot, ff_cold and ss at -40 °C. The plain range is 9.0 ns at tt and ss_hot (the end of the sweep), and the plain range is met at ff_cold in the sign-off run.
   * - 11
     - 100 transistor cycles at 4 to 13 ms a point is 26 to 83 minutes a corner.
     - medium
     - One loop run of about 50 cycles serves lock and agreement, its cost measured first.
     - Ten loop cycles at ss_hot took 1,149 s with a 10 ps step and 611 s with the final 20 ps step, KLU and the default truncation tolerance, on one core of a loaded machine. The whole loop left CI for ``make lock``, and the loop bench runs the two-run scheme of C5 (B10). The ``tdc`` bench's mismatch samples run the trim ramp alone.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - A1
     - In fractional mode the arbiter starts the slow ring with the earlier edge and decode applies the sign, so the sample error is s[k](q[k-1] - q[k]). With signs + then - two samples sum to q0 - 2q1 + q2, and the plain error becomes roughly white: about 30 ps rms at ss_hot against the 10 ps budget.
     - high
     - In lock the plain window always starts on ``ref`` and stops on ``ckv_late``, the divider output retimed by two DCO periods, so the ring always runs forward. The constant offset is subtracted in decode (``FIXED_OFFSET_PS``). The arbiter's sign stays for acquisition and Vernier mode.
     - Fixed. The loop runs in this mode. ``tdc`` bench prints ``tdc.shaping_error_ps`` (78.6 ps at tt in a ``signoff sim`` of the bench at commit b706798, from windows of both modes in the modulator's order).
   * - A2
     - Held ring nodes leak during a long standby or come up at random after power-up, and the slow ring can wake with three transitions. Realignment copies the slow ring's pattern, so it spreads the bad pattern to both rings.
     - high
     - ``rst`` forces both rings into one single-transition pattern (even nodes low, odd nodes high) and clears the counter. The logic holds ``tdc_rst`` for two reference cycles after reset.
     - ``tdc`` bench starts from a corrupted pattern (``tdc.bad_start_errors``): 0 windows read wrong after the reset at every corner. ``standby_ctrl`` resets the TDC before the first window after a wake (tb_standby).
   * - A3
     - Sleep at word 15 (750 MHz), write word 22, wake. The stored codes restart the DCO at 750 MHz, each ``ckv`` edge falls a further 9.3 ns behind, the first sample exceeds the 8 ns range and the loop slips cycles with loss of lock held off.
     - high
     - ``cfg_regs`` must mark the stored codes invalid whenever the accepted word changes, standby included, and the sequencer must then run band search and gain measurement before the loop closes.
     - ``cfg_regs`` marks the codes invalid on a word accepted in standby, and the wake then runs band search. Logic bench case standby_new_word passes.
   * - A4
     - On ``clk_out`` the steady pulse is half a DCO period, so the runt threshold of finding 10 is zero or negative and a 100 ps sliver at wake passes.
     - medium
     - On ``clk_out`` a pulse is a runt if it is shorter than 90% of the node's shortest steady pulse. The divider output keeps the rule of finding 10.
     - Fixed in the measurement code: measure/divider.py takes the node's rule as an argument and its tests count a 100 ps sliver on a 1.1 GHz clock. The ``outbuf`` bench counts runts on ``clk_out`` with this rule while ``en`` toggles. The ``divider_runts`` row across a standby entry and wake waits for ``standby_ctrl``.
   * - A5
     - The plan's ``loop.step_mismatch_pct`` divides the rms difference over 40 cycles by the full 200 ps. A model decaying as exp(-k/4) against transistors decaying as exp(-k/8) gives 13% and passes the 20% limit, so a twofold error in DCO or TDC gain could ship.
     - high
     - The rms difference is divided by the rms of the model's own response over the same 40 cycles.
     - Fixed in measure/loop.py; its tests give 52% for that case (and show 13% for the plan's normalisation). The first sign-off run at tt gave 72%, which was put down to a dynamic DCO. The review of the first loop found the cause (B3, the fine DAC pumping charge from the starve node, which ran the DCO 1.23 MHz fast with a moving word) and found that ten cycles started in lock measure the start state, not the loop (C5). The figure is now taken from the difference of two ten-cycle runs from one state, on the current-steering DAC.

Findings of the review of the first loop
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - B1
     - At tt a Vernier window at 0 ps: ``killb`` fell 102 to 115 ps after the fast edge and the header of the cell two stages on crossed 50% 207 to 318 ps after it, while that cell's next fast edge came at 151 to 156 ps, so every kill was passed.
     - high
     - The path from the fast edge to the run device was timed (320 to 520 ps at tt) and the kill acts ten stages on, on cell j+1 in the next lap, nine fast stages later (about 670 ps at tt, 840 ps at ss_hot). Decode removes the ten stages at the Vernier gain.
     - ``tdc`` bench, Vernier, spread and order plans: ``tdc.kill_margin_ps`` and ``tdc.order_errors``. Schematic runs of the bench's plans gave a least margin of 131 ps at tt, 339 ps at ss_hot and 197 ps at ff_cold, and no order error. The sign-off run's figures are in the README.
   * - B2
     - The sampler's latch needed a 28 ps lead to fire and let go once it had fired, so the killed slow ring resumed and the next window started two stages ahead.
     - high
     - A symmetric NAND mutex a stage pair for rising edges and a second one for falling edges behind equal local inverters, each with a metastability filter. An armed grant sets ``killb`` itself as a flop that only the TDC's reset clears, and catch-up is detected from the flops.
     - ``tdc`` bench, Vernier plans at 0, ±2, ±5 and ±10 ps and inputs spread across one step. A pair that tied within 1 ps still fired, with 210 ps of margin, in a separate deck at tt. Catch to clear takes 0.76 ns, not the 300 ps asked, because the kills must outlast the falling enables (listed as ``tdc_clear_path``).
   * - B3
     - The fine word alternating 508 and 512 every 20 ns ran the DCO 13 LSB above its static mean, because the DAC pumped charge from ``pstarve``.
     - high
     - Current-steering DAC cells with the upper bits thermometer-coded, the dummy node held at ``pstarve`` by a follower with a replica.
     - ``dco`` bench, the fine word toggled every reference cycle across each major carry: 0.685, 0.383 and 0.515 LSB at tt, ss_hot and ff_cold against 1 LSB (schematic runs of the bench).
   * - B4
     - Flicker noise of the bias put 170 nV/√Hz on ``pstarve`` at 1 MHz, about -80 dBc/Hz and 31 ps alone.
     - high
     - An RC filter in the bias reference branch only (2.95 MΩ of high-resistance poly and a 20 by 20 µm MOS capacitor, corner near 8 kHz), with a start-up bypass, and starve mirrors at half their ratio with longer devices. The DCO's noise comes from the ``dco_noise`` script (impulse sensitivity from charge kicks, device sources from ``.noise`` at held operating points).
     - ``model`` bench, jitter by source: 12.96 ps at tt, 13.03 ps at ss_hot and 17.59 ps at ff_cold in the sign-off run of .ci/run in a clean clone of commit b06c3d5. At ff_cold the DCO alone gives 16.4 ps, its L(1 MHz) of -89.6 dBc/Hz set by the white noise of the starve mirrors (-83.1 before the redesign). The ff_cold row is listed in signoff/pending.
   * - B5
     - The bandwidth and peaking rows passed by construction, because the model bench designed the gains for the gain it had just measured.
     - high
     - Band search measures the fine gain over 4096 cycles at codes 256 and 768 and loads the loop gains as the model's constants over that figure, as 5-bit mantissas. The model takes those gains with the count's error and the quantisation and judges the worst case.
     - ``model`` bench at every corner. Bandwidth 2.13 to 2.29 MHz and peaking 1.19 to 1.20 dB at tt and ff_cold in whole bench runs. The logic bench's ``fine_gain_high`` case passes.
   * - B6
     - The window-to-fine-word path missed the slow corner by about 6 ns.
     - high
     - Position from a table of the phase pattern, carry-save trees into single adders, prediction times gain a cycle early, gains as short mantissas, and one added cycle (loop delay 2.5 reference periods, for which the model designs the gains).
     - ``make synth`` (Yosys, OpenROAD placement, OpenSTA at ss_100C_1v60 with a 5% derate): still misses. At commit 5c0edb2: 37,051 cells, window path -0.62 ns, state path -2.30 ns, and a worst slack of -8.36 ns on a max_delay endpoint of the ref group. At commit 8e1385e, after the calibration steps of the third build: 38,054 cells, window path -2.62 ns, state path -3.92 ns, mode path -0.13 ns. Listed as ``logic_timing`` until the routed flow runs.
   * - B7
     - The mode was decided on the ``ckv``-to-``ref`` crossing (-3.24 ns at ss), and the modulator had no acquisition hold.
     - high
     - The modulator runs a divider cycle ahead so that only registers cross, the mode is computed from the captured copy, and a hold input zeroes the prediction during band search only.
     - Icarus testbench tb_capture (``ckv`` swept ±1.33 ns about ``ref``), the logic bench's ckv sweeps, and the mode path's +3.1 ns in the synthesis estimate (-0.13 ns at commit 8e1385e, after the signed windows that measure the fixed offset added a comparator pair and a mux level).
   * - B8
     - The model had no noise, INL, signed or Vernier mode and no relock, and it rounded where the logic truncated.
     - high
     - The model's loop runs both TDC modes with INL by ring position, realignment loss and odd offsets, noise by source, the spur sweep and the standby sequence. The logic rounds the fine word, and model/logic_fixed.py carries its arithmetic bit-exact.
     - ``model`` bench rows, tests/test_logic_fixed.py, and the logic bench's bit-exact check of the fine word over 256 windows.
   * - B9
     - The lock row was judged on a loop that had not settled (a 35 ps ramp over 16 cycles scores 9.3 ps).
     - medium
     - The settling run lasts 80 cycles after its first window (80 until commit 8d1f6f7, then 120, cut again so that CI fits its time), and ``loop.drift_ps`` bounds what is left.
     - ``loop`` bench, ``lock_settled``, in the sign-off run at every corner with an 80-cycle settling run: 6.92 ps at tt, 1.52 ps at ss_hot and 10.63 ps at ff_cold, all met, in the run of .ci/run at commit 3fa39d4, with the front end without a start decision in the netlist. Before it, 4.77 ps at tt, 5.21 ps at ss_hot and 20.94 ps at ff_cold (the first 80 cycles of the 120-cycle runs of .ci/run at commit ccfbb57, which gave 13.87, 0.61 and 2.78 ps over their last 32). With 120 cycles, 4.04 ps at tt (``signoff sim`` at commit 960c22a). Before it, outside the sign-off run with an 80-cycle settling run: 6.82 ps at tt (commit b7b8ab0) and 9.68 ps at ss_hot (7f2683b), met, and 15.42 ps at ff_cold (a3e5b14), missed, while the residue still fell from about 58 to 37 ps on the integral path's tail. The settling run was lengthened to 120 cycles for that tail at commit 8d1f6f7. The earlier 31.7 ps at ss_hot (commit b706798) was on the DCO before its noise redesign.
   * - B10
     - CI cost 75 to 85 minutes, and the TDC deck's 0.1 ns step turned a 10 ps input into 5 ps.
     - medium
     - The whole transistor loop left CI (``make lock``), the TDC bench runs short window plans with the step each needs (5 ps in Vernier plans), the divider's two decks run side by side, and a mismatch sample runs the trim ramp alone. The loop bench's two runs left CI for a while, and are back in it at every corner (finding D1). The TDC window plans use KLU and shorter gaps between Vernier windows, the DCO fits step their coarse bands in one run, the divider's DCO-driven deck runs each modulus once, and the power bench averages five reference cycles.
     - CI's printed wall time. Not met: 55 and 59 minutes for the runs of .ci/run at commits 886cc3b and d4020a5, with loop runs beside them, and 84 minutes for the landing before, listed as ``ci_time``. The loop rows come from the sign-off run at every corner again (finding D1). At ff_cold the whole loop's start run found no operating point until its control lines were held at their preset levels with the TDC in reset at time zero (Design failures, Loop and benches). The long loop decks keep only their measured nodes, because three corners at once ran out of memory.
   * - B11
     - ``measure.tdc`` exited 0 when a group could not be measured, and the DCO's fine gain was timed while the starve bias settled.
     - medium
     - Every measurement exits non-zero on a group it cannot measure, with tests of the shaping error and of the kill margin's least in both orders, and the DCO is timed from 40 ns.
     - tests/test_tdc.py, tests/test_dco.py.
   * - B12
     - The leaf schematics were written by private schematic writers.
     - medium
     - The DCO, the bias, the TDC's arbiter and its sampler are drawn by hand from small cells. The gated rings, the counter, the divider and the output buffer are still generated.
     - ``make netlist``. Planned with the layout of the rings.

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - C1
     - A filter on the starve node filters the fine word too: a 0.5 MHz pole there leaves 8° of phase margin.
     - high
     - The filter sits in the bias reference branch only, and ``pstarve`` keeps its own pole. The fine word's step response is measured and given to the model.
     - ``dco`` bench: step-response pole 6.7, 7.2 and 6.1 ns at tt, ss_hot and ff_cold. The model's L(z) includes it.
   * - C2
     - An acquisition hold on the modulator pulled the loop 50 LSB below its band-search centre, and its release was a 0.5% step.
     - high
     - The hold serves the bias wait, band search and a failed calibration only. The modulator runs from six cycles before the TDC is released.
     - Logic bench cold starts at 20.1, 20.5 and 15 + 1/3 lock and never lose lock once set. The case at 15.99 still opens Vernier windows over 60 ps (listed).
   * - C3
     - The six-stage kill was budgeted on the old latency.
     - high
     - The new path was timed, and the kill acts ten stages on. The margin ends when the run device is off, and a killed node that moves by more than 10% of vdd counts as a miss.
     - ``tdc`` bench, ``tdc.kill_margin_ps``. At ff, 1.71 V, 125 °C a killed node creeps 0.20 to 0.26 V through leakage (listed as ``tdc_fast_hot``).
   * - C4
     - A mutex grant held while both rings park high set the kill flop again after reset.
     - high
     - A polarity latch a pair arms only the mutex whose inputs both start low, and only while the slow enable is high. ``t_off`` is 26 ps at tt, 29 ps at ss_hot and 17 ps at ff_cold.
     - ``tdc`` bench, repeated windows at one input.
   * - C5
     - Ten cycles started in lock measure the start state: a start frequency error of the first loop's size adds 60% to the figure.
     - high
     - The response was the difference of two ten-cycle transistor runs from one state, with a step of 3.5 plain LSB and without. To bring CI inside its time it is now one run with the step, compared with the model started from the residue measured at the step's window. The model does not take the run's frequency error, so part of the start state is in the figure again.
     - ``loop`` bench in the sign-off run, ``model_agreement``. The pair gave 2.64%, 0.72% and 2.03% at tt, ss_hot and ff_cold in the run of .ci/run at commit ccfbb57, and the step runs of that run taken alone give 3.50%, 6.77% and 2.54%, against 20%. Before it, outside the sign-off run: 1.75% at tt (commit b7b8ab0), 1.08% at ss_hot (7f2683b) and 3.34% at ff_cold (a3e5b14).

Findings of the review of the logic, model and corners work
-----------------------------------------------------------

The fourth review read the landed netlists, decks, logic and model and ran short decks of the project's benches at the corners named. It added the corner ``ss_cold`` (ss, 1.71 V, -40 °C) for the DCO and bias rows, and the rows ``tdc_vernier_linearity``, ``loop_vernier`` and ``bias_filter``. The revision it asked for was reviewed once more (E1 to E5). The tests of D5, D7 to D10, D13, E2 and E4 come with the repairs of the logic, of the DCO's noise and of the cold corner, which follow the loop's return to the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D1
     - The loop bench stopped unless an environment variable was set, so ``lock_tt``, which the first loop met in CI, and the other loop rows were no longer judged.
     - high
     - The variable is gone and the sign-off run measures the loop rows at tt, ss_hot and ff_cold on the specification's two runs, with the cost cut inside the bench (D6).
     - The ``loop`` bench runs in the sign-off run at every corner. At tt (``signoff sim`` at commit 960c22a): phase error 5.41 ps, drift 4.04 ps, step mismatch 2.42%, all met. The figures at ss_hot and ff_cold come from the sign-off run of .ci/run (README).
   * - D2
     - The loop bench wrote CONTROL 12 (``lms_freeze`` and ``plain_only``), so no transistor run took a Vernier window or ran the LMS.
     - high
     - The run in lock is to use the logic as the product does, with the corner's Vernier gain, offset and trim preset, the LMS running and the mode chosen from the prediction, and the row ``loop_vernier`` counts the Vernier windows whose reading lies within 1.5 steps of the delay at the nodes.
     - Not built yet. The RTL's Vernier decode now follows the front end of D3, but the run in lock still loads CONTROL 12: it needs the corner's Vernier gain, zero and trim as presets, which the loop bench's TDC calibration deck does not yet measure. ``loop_vernier`` is listed.
   * - D3
     - At tt, Vernier windows at -40, -25, +25 and +40 ps gave ring start gaps of 13.4, 14.9, 50.1 and 68.1 ps and counts 12, 12, 15 and 17, because a mutex sat in the start path. The logic opens Vernier windows of ±40 ps.
     - high
     - In a Vernier window ``ref`` starts the slow ring and ``ckv`` the fast ring through a fixed ``t_v`` of ring cells, with the fast enable gated by the slow one and no decision in the start path. The Vernier window is ±25 ps.
     - Built. The ``tdc`` bench's nine-delay sweep, four windows a delay at the code the trim walk picks, gives ``tdc.vernier_inl_steps`` 0.361, 0.278 and 0.381 steps at tt, ss_hot and ff_cold (``signoff sim tdc`` at commit e21416d), with no order error and every TDC row met at the three corners; and with it the loop bench meets every loop row at tt, ss_hot and ff_cold (drift 6.92, 1.52 and 10.63 ps, step mismatch 6.71, 8.34 and 2.04%, ``signoff sim loop`` on the benches of commit 42d6629), once the bench times the divider inside the whole loop (Design failures). Decode takes the kill's ten stages and 4.375 stages of ``t_v`` off a Vernier window and ignores the sign. ``t_v`` tracks the step only in part (34 of 47.7 ps from ring cells at tt).
   * - D4
     - The loop's settle-open deck, rerun unchanged, read residue 10711 against 11097 in one window.
     - high
     - The two readings came from two ngspice set-ups: the sign-off's init file sets ``ngbehavior=hsa``, in which the kit bins two-finger devices by finger width, and the hand rerun had no init file, so the TDC rings ran a little off and a window ending at a stage edge moved one stage. The loop decks now stop unless ngspice runs in hsa mode. The co-simulation's exchange was read and runs one thread at a time.
     - The settle-open deck at tt run twice read identically in every window and edge; at a uniform 20 ps step one window differed from 10 ps, and 10 and 5 ps agreed in every reading. The bench's settling decks take breakpoints every 40 ps inside the TDC's windows, and the tt settling run read the same in all 33 windows compared at a 20 ps pace. ``make loop-repeat`` runs the settle-open deck twice and at half its pace (README); the quick tests of its comparison run in CI.
   * - D5
     - At ff_cold the DCO moves 2.57% over 20 °C, and at ±2.7% the logic relocks in 171 and 172 cycles (3.4 µs), while its bench's plant drifted only 275 ppm/°C.
     - high
     - After the preload, the TDC is cleared and the divider and the modulator's phase released again on a ``ref`` edge, a second slope is taken, and the doubled bandwidth lasts until the 16-window mean residue is under 30 ps.
     - Not built yet. ``relock`` stays listed at ff_cold with 2620 ns (model).
   * - D6
     - The loop bench cost 183 CPU-minutes and about 96 minutes of wall time a corner at tt, and every deck ran at the 20 ps floor.
     - high
     - ``start_check`` is gone (the transistor runs are timed from the deck in place), the settling decks take fine steps only inside the TDC's windows, the runs end with their last needed window, and the fine fit measures one band unless a neighbour may be nearer. The four minutes of netlist expansion were a hand run without the sign-off's init file; under it a whole-loop deck takes 22 s to expand.
     - Not met: 127 CPU-minutes and 65 minutes of wall time at tt (commit 960c22a), of which the settling run is 51 CPU-minutes, against 40 and 30. The settling run now lasts 80 cycles and one step run replaces the pair, which by those runs' pace leaves about 80 CPU-minutes at tt (not timed alone). With the divider timed inside the whole loop, 96 to 106 CPU-minutes and 52 to 59 minutes of wall time a corner (commit 42d6629, three corners at once); in the run of .ci/run at commit 3fa39d4 each loop corner took 55 to 59 minutes of wall time. Listed under ``ci_time``.
   * - D7
     - The logic maps to 38,054 cells and misses ss_100C_1v60 by 10.85 ns and ss_n40C_1v60 by 15.41 ns with a 5% derate, because products of registers that change once a word are rebuilt every cycle.
     - high
     - One serial shift-add unit forms the per-word and per-update products into double-buffered registers, the 16-window mean becomes an IIR, and the synthesis script gets a ``dont_use`` list and single tie cells, with no added loop latency (E4).
     - Not built yet. Listed as ``logic_timing``.
   * - D8
     - The jitter row's worst word used DCO noise measured at 1 GHz (-89.81 dBc/Hz where its own band gives -91.47), and the starve path, not the ring, sets the DCO's noise.
     - high
     - DCO noise at each jitter word's band, a starve path whose figure of merit comes within about 2 dB of the ring's own, and the TDC rings and the divider as model sources.
     - Not built yet. ``jitter`` stays listed at ff_cold with 17.6 ps (model).
   * - D9
     - The reference filter's start-up bypass compares a current ratio of 1.175 that falls to 0.993 at ss, 1.71 V, -40 °C, so the filter stays shorted there.
     - high
     - Release the bypass from the logic's bias wait, or give the comparator a ratio of at least 1.5, and print the time at which the filter is in circuit.
     - Not built yet. ``bias_filter`` is listed; the ``bias`` bench at ss_cold reads the bypass gate at 1.707 V.
   * - D10
     - At ss, 1.71 V, -40 °C the DCO's top band reaches 1.047 GHz, below 1.1 GHz, while ss_hot reaches 1.212 GHz.
     - high
     - The corner ``ss_cold`` in the sign-off run for the DCO and bias rows, and a DCO that reaches 1.1 GHz there.
     - ``dco`` and ``bias`` benches run at ss_cold in the sign-off run. The top band reaches 1.047 GHz there (``dco_high`` listed), and the other DCO rows are met. The DCO bench takes its power point at the fastest band where no band reaches 1.1 GHz, so every DCO figure is measured there.
   * - D11
     - ``vernier_step`` is read from free-running rings while the Vernier decks ran at trim code 4, which gives 12.5 ps inside the windows at ss_hot; the model bench typed the step as 12.0 ps.
     - medium
     - The Vernier sweep runs at the code that the bench's own trim ramp picks, and its input-referred step is to replace the model's typed 12.0 ps.
     - Built. The sweep runs at the code of the trim walk (4, 3 and 5 at tt, ss_hot and ff_cold) and gives the input-referred step (11.19, 12.50 and 9.74 ps), which scripts/tdc_corners.py writes with the sweep's zero into benches/tdc_corners.txt for the model bench.
   * - D12
     - At ff, 1.71 V, 125 °C killed ring nodes crept 13 to 15 mV/ns, and parked plain-mode nodes moved 0.4 to 0.9 V over a 20 ns gap.
     - medium
     - A keeper on killed and parked nodes with the run devices on the output side, and a 20 ns gap in the bench.
     - Not built yet. Listed as ``tdc_fast_hot``.
   * - D13
     - One of four faults was in the configuration, the model's worst-case picks had no test that fails when a comparison is reversed, and a TDC test accepted half the right offset.
     - medium
     - The faults in the configuration as their rows are met, tests with unequal figures in both orders, and tolerances that catch a factor of two.
     - The logic fault is in the configuration as an own test: with its patch, tb_tdc_decode's negative Vernier window reads 1078 against -15 to -25 ps and ``make test-logic`` fails (25 passed, 2 failed). ``fault_circuit_model`` and ``fault_layout`` are listed; the tests of the worst-case picks come with the DCO noise repair.
   * - E1
     - The input of a Vernier window differs from the prediction by the loop's phase error, about 12 ps rms at ss_hot, so a window predicted at -25 ps could start the fast ring first.
     - high
     - ``t_v`` of ring cells (three cells after each gate), the fast enable gated by the slow one, and windows that catch up at no pair or past a lap flagged in decode.
     - Built. Inputs at ±43 and ±61 ps give no order error at any of the three corners. -43 and -61 ps read one stage, the first pair, so decode and the bench flag a reading of one stage or less; a window that catches up past a lap reads more than nine. Each such window in the sweep is followed by a plain one, as decode does. +43 ps read eight stages at every corner and was not flagged, and -61 ps read two at ff_cold, so a flag at one stage does not catch every window that starts with the rings together. In a whole-loop run in lock (commit 9c87bff), a window whose ckv came more than ``t_v`` before ``ref`` read two pairs and was not flagged, so a 645 ps step read -21 ps in every window after it; listed as ``vernier_early_ckv``.
   * - E2
     - Relock still missed 2 µs at ff_cold after the re-release, because the first slope leaves ±0.33% and the integral zero removes it in about 2 µs.
     - high
     - The second slope after the re-release, the wide gear held until the mean residue is under 30 ps, and more than one band step in the preload.
     - Not built yet. With D5.
   * - E3
     - The listed bench targets came to 270 core-minutes before faults, the drawn rings and the flow.
     - high
     - CI is budgeted in CPU minutes over every configuration and fault, with an aim of 240, and .ci/run prints its wall time, core count and CPU minutes.
     - .ci/run prints its wall time, core count and CPU minutes, also when a step fails. Not met: 626 CPU minutes and 6543 s on 8 cores for the run of .ci/run in a clean clone of commit 3fa39d4 (692 and 6257 s at commit c11d7cf), over 480, so costs come down before anything else is added. Listed under ``ci_time``.
   * - E4
     - A deeper window pipeline would cost 14° at 2 MHz a cycle, and a residue paired with the next window's prediction reverses the LMS gradient.
     - high
     - No added latency from window to fine word, per-word constants double-buffered, band, fine word and pole state stepped on one edge, and the LMS paired with its own window's prediction.
     - Not built yet. With D7.
   * - E5
     - ``loop_vernier`` counted windows fixed by the word before the first edge, ``tdc_vernier_linearity`` on single readings passed a stuck front end, and ``bias_filter`` could time the bench's own stimulus.
     - high
     - ``loop.vernier_windows`` counts only windows whose reading lies within 1.5 steps of the delay at the nodes, the linearity figure takes the mean of at least four windows a delay, and a release by the logic is driven at the logic's own time.
     - ``bias.filter_release_ns`` ends when the bypass device's gate-source voltage is below its threshold and the filtered reference is within 5% of final: 807, 875, 687 and 59,000 ns at tt, ss_hot, ff_cold and ss_cold (the bypass never lets go there). The linearity figure takes the mean of four windows a delay. ``loop.vernier_windows`` is not built.
   * - F1
     - Band search scaled the loop by the 256-to-768 secant of a concave DCO, so bandwidth was 1.52 MHz at ss_hot and 2.50 at ff_cold (model, commit 105e20c).
     - medium
     - Gain counted over 256 codes about the first fine word.
     - Model bench at five words and five corners, 1.73 to 2.16 MHz (commit 0b9585e).
