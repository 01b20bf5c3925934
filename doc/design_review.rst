Design review
=============

The plan was reviewed twice before and during the first build, and the first closed loop and the plan revised after it were reviewed once each, by reading and calculation against the specification and its limits and by short runs of the project's own decks. Each finding below has a failing case that was worked through step by step, its severity, the fix (or the reason for none) and the test or run that covers it. Findings 1 to 11 come from the first review of the plan and A1 to A5 from the second. B1 to B12 come from the review of the first closed loop, and C1 to C5 from the review of the plan as revised after it. A run named here is a ``signoff sim`` or ``signoff run`` of signoff/watgro.toml unless it says otherwise, and every figure is from the schematic.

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
     - ``tdc`` bench, windows in the modulator's order at N.f 20.1 (``tdc.order_errors``). Realignment is built and driven by the logic. The sequence ran (12 modulator cycles, two of them Vernier) but its Vernier windows misread, because Vernier mode does not work yet (8 order errors at tt, 10 at ss_hot); the row is pending.
   * - 2
     - The ``ref`` domain read the ``ckv``-domain prediction on the edge that overwrote it, so 19 to 27% of reads at tt took the next cycle's prediction or a torn word.
     - high
     - ``tdc_decode`` captures the prediction and its window index on the falling edge of ``ref`` and counts captures whose index did not advance by exactly one.
     - Icarus testbench tb_capture sweeps ``ckv`` ±1.33 ns around ``ref`` at fractions 0.37 and 0.5: 528 windows, 0 mismatched pairs. ``loop`` bench at N.f 20.1 prints ``mismatched_pairs`` from the logic. The loop runs at tt report 0 mismatched pairs over 41 windows.
   * - 3
     - For inputs under about two Vernier steps the fast ring starts ahead in every Vernier window (3 ps repeated reads 31 ps, order errors in 200 of 200 windows).
     - high
     - Fixed offset ``t_off`` in the lagging enable in ``tdc_arbiter``, subtracted in decode (parameter ``T_OFF_PS``).
     - ``tdc`` bench, 200 repeated Vernier windows at 0, ±2, ±5 and ±10 ps. ``t_off`` is built, but Vernier mode does not work yet, so the repeated windows misread (mean readings of about 1 ns); the bench runs 3 windows a delay, not 200, to fit its run time. Pending.
   * - 4
     - The stop latency through the enable tree (318 to 720 ps at tt) cannot fit under two stage delays.
     - high
     - The firing latch in ``tdc_sampler`` stops both rings through the local kill of the next cells.
     - ``tdc`` bench prints ``tdc.kill_margin_ps`` at every corner. The local kill is built. The margin reads -2,179 ps at tt and -4,731 ps at ss_hot, because windows with no catch-up run until ``ref`` falls. Pending.
   * - 5
     - The kill latency enters the signed plain count with the arbiter's sign, and the modulator turns that odd offset into spurs of -15 dBc at 100 ps.
     - high
     - A replica of the stop path in the leading enable, and odd offsets by sign in decode. In lock the plain window is now of fixed order (A1), so no odd offset enters a locked loop in plain mode.
     - ``tdc`` bench plain counts at ±0.3 to ±1.3 ns print ``tdc.odd_offset_ps``. The odd offset is -17.7 ps at tt and -58.6 ps at ss_hot; the replica cancels it only in part, and the LMS that removes the rest is not built. The model's spur sweep is planned.
   * - 6
     - Mode choice and lock used the raw residue, which carries up to one plain LSB, so lock never rose in fractional mode.
     - high
     - Mode select in ``tdc_decode`` uses the prediction plus the 16-window mean residue, Vernier only inside ±40 ps and only once locked.
     - Planned: the self-checking logic bench around the model (lock detection is not built, ``LOCKED`` is a preset).
   * - 7
     - After a trim step Vernier mode never came back, so calibration could hang.
     - high
     - Step measured at two trim codes at start-up, scaled gain loaded after a trim step, a time-out on every calibration step.
     - Planned with ``lms_cal`` and the sequencer, neither built.
   * - 8
     - Relock after a 20 °C drift missed 2 µs and set the sticky loss-of-lock flag.
     - high
     - Fine range and band centring, preload from the phase slope of four discarded samples, doubled bandwidth for 500 ns.
     - Planned: ``model`` relock at every corner. The DCO bench already measures the temperature coefficient (``dco.tc_ppm_per_c``).
   * - 9
     - The jitter budget understated the plain share and left out mode mixing (17 to 21 ps at ss_hot).
     - high
     - Plain LSB at most 230 ps at ss_hot, pole at four times the bandwidth, new budget table.
     - Planned: ``model`` jitter at ss_hot. The plain LSB is 163 ps at tt and 207 ps at ss_hot (under 230 ps).
   * - 10
     - Every normal ``clk_out`` pulse is shorter than two DCO periods, and one window's plain count differs from the delay by up to L/LSB + 1.
     - high
     - Runts are judged against each node's own shortest steady pulse, plain range on the offset-corrected mean of repeated windows.
     - ``divider`` bench prints ``divider.runt_pulses``, ``tdc`` bench the plain range. 0 runts at tt, ss_hot, ff_cold and ss at -40 °C. The plain range is 9.0 ns at tt and ss_hot (the end of the sweep), and the plain range is met at ff_cold in the sign-off run.
   * - 11
     - 100 transistor cycles at 4 to 13 ms a point is 26 to 83 minutes a corner.
     - medium
     - One loop run of about 50 cycles serves lock and agreement, its cost measured first.
     - Ten loop cycles at ss_hot were timed before the loop bench grew. Ten cycles took 1,149 s with a 10 ps step and 611 s with the final 20 ps step, KLU and the default truncation tolerance, on one core of a loaded machine. So the whole loop runs at tt alone, and ss_hot and ff_cold wait for the two-run scheme. One ``tdc`` bench run takes 17 to 21 minutes, so its mismatch samples are not run.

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
     - Fixed. The loop runs in this mode. ``tdc`` bench prints ``tdc.shaping_error_ps``. The fixed-mode readings are linear at tt and ss_hot. The bench's shaping figure (240 ps at tt) is spoiled by the broken Vernier windows placed between its fixed windows.
   * - A2
     - Held ring nodes leak during a long standby or come up at random after power-up, and the slow ring can wake with three transitions. Realignment copies the slow ring's pattern, so it spreads the bad pattern to both rings.
     - high
     - ``rst`` forces both rings into one single-transition pattern (even nodes low, odd nodes high) and clears the counter. The logic holds ``tdc_rst`` for two reference cycles after reset.
     - Fixed for power-up: ``tdc`` bench starts from a corrupted pattern (``tdc.bad_start_errors``). 0 windows read wrong after the reset at tt and ss_hot. The reset before the first window after a wake belongs to ``standby_ctrl``, which is not built.
   * - A3
     - Sleep at word 15 (750 MHz), write word 22, wake. The stored codes restart the DCO at 750 MHz, each ``ckv`` edge falls a further 9.3 ns behind, the first sample exceeds the 8 ns range and the loop slips cycles with loss of lock held off.
     - high
     - ``cfg_regs`` must mark the stored codes invalid whenever the accepted word changes, standby included, and the sequencer must then run band search and gain measurement before the loop closes.
     - Not built (``cfg_regs``, ``standby_ctrl``, band search). Listed in signoff/pending.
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
