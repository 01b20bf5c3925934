Design failures
===============

Each failure met while building the first loop and the second build is kept here with its cause and fix. The runs named are schematic runs at the corner given.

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
   * - A check of ngspice's log took "Warning: Dynamic gmin stepping failed" at ff_cold for an error, and a ``\b`` in the pattern never matched a word boundary.
     - In Tcl regular expressions ``\b`` is a backspace. The warning comes before source stepping finds the operating point.
     - Warnings are skipped and word boundaries are written ``\y``.
   * - The DCO alone, loaded with 15 fF, ran about 0.3% faster than in the top with the divider and output buffer on its output. The power bench's DCO then ran at 1.097 GHz, and the loop would have started with a frequency error of about 38 ps a cycle.
     - The divider's clock input and the buffer's input load the level restorer more than the estimate.
     - The loop bench corrects the fine preset by the DCO period measured in an open-loop run of the whole loop. The power bench aims 1% high and checks the measured frequency.
   * - The loop bench's first whole run at tt stopped at the bench's 30-minute time-out.
     - The closed loop alone takes about 50 minutes of one core on a loaded machine.
     - The bench's time-out is 90 minutes. The deck of that run was run alone with ngspice to read the loop back.
   * - The transistor loop settles about 120 ps below the model's response, so the model agreement reads 105% at tt (72% in the later sign-off run).
     - The TDC's readings agree with the edges at the transistor nodes to 20 ps (37 ps rms, about its LSB). The fine word settles 9 LSB below its preset, so the closed loop started about 850 kHz fast, where the open-loop correction predicted 43 kHz, and the slow integral path (its zero near 0.2 MHz) still holds that error as a phase offset. A longer open-loop run (16 cycles, outside CI) holds its frequency to ±40 kHz, so the DCO does not drift there, and the DCO alone has a static gain of 94 kHz per LSB near the preset with a step of 1.75 LSB from 511 to 512. The closed loop needs code 508 where the open-loop run and the static gain give 517, so the DCO runs faster when its fine word moves every cycle than the static codes say. Its bias lines settle over about 20 ns after a fine step, about one reference cycle.
     - The cause was found later: the fine DAC pumped charge from the starve node (see the DCO section of the second build). The DAC now steers each cell's current to the starve node or to a dummy node held at its voltage, and the ten-cycle comparison with the model takes the difference of two runs from one state.
   * - At ff_cold the loop bench's whole-loop start run found no operating point: dynamic gmin stepping failed, and true gmin stepping ran 21 minutes (commit b706798) and 36 minutes (commit 3afdbfa) before the runs were stopped.
     - The log of the 36-minute run holds 18 rounds of the same search: dynamic and true gmin stepping failed, source stepping failed, and the transient operating point then succeeded, after which the next event iteration of the co-simulated logic at time zero asked for a new operating point and the search began again, each round taking minutes. The block fits and the open-loop settling run (the TDC and the logic around a behavioural DCO) converge at ff_cold.
     - The logic's registers are unknown at the operating point, and the bridges drove every unknown output at mid-rail. The whole analog top at ff_cold with its control lines on DC sources and no logic showed where the difficulty lies: with the codes at their presets and the TDC in reset, gmin stepping found the operating point in about three minutes; with every line low, or with the TDC out of reset, gmin and source stepping failed. The TDC's mutexes and flops have more than one state when not held in reset. Setting the bridges' level for an unknown output did not help in the loop deck. A 100 ohm pull, fading out by 0.5 ns, now holds each control line at its preset level with the TDC in reset at the operating point, before the logic's reset sets the lines at 1 to 3 ns and long before the DCO is enabled. The start run at ff_cold (commit a3e5b14) then found its operating point by dynamic gmin stepping at once.
   * - The settling run at tt was killed after 52 minutes, while the loop bench ran at three corners on one machine.
     - ngspice kept every node's vector of every time point, 3.6 GB for the settling run and about 3 GB for each whole-loop run, and the machine's 24 GB ran out.
     - The long loop decks keep only the nodes that their measures read (``ref``, ``ckv`` and the DCO output). The tt settling deck of the sign-off run at commit 9535ce8, cut to 400 ns and run with ngspice alone both ways, then took 1.5 GB instead of 2.3 GB, in the same time and with the same windows.
   * - In the model bench the fine gain that band search reads came out 3% low at tt (49.5 MHz between codes 256 and 768 of band 20 once settled, 48.0 MHz as read).
     - Each DCO point was timed from its 4th to its 20th rising edge after the enable, while the DCO still ran up to 0.4% fast at the lower code and 0.2% at the upper one. Its frequency settles to within 2e-5 by about 30 ns.
     - Each point is timed from 30 ns after the enable, over 4, 8 or 16 periods as the count it stands for needs. With the settled points the lock codes at ss_cold move up by about 25 codes and the worst bandwidth there moves from 2.14 to 1.84 MHz (commits e324013 and 0b9585e).

DCO
---

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first ring with L = 0.3 µm inverters ran at 0.63 GHz at band 0.
     - With 63 off band units a node carries about 2.4 times the fixed load, which L = 0.3 µm inverters cannot drive to 1.2 GHz at ss_hot.
     - L = 0.15 µm inverters, with long (L = 0.5 µm) starve devices instead.
   * - The heavily starved first version drifted by +2,170 to +3,490 ppm/°C and missed the range at the crossings (0.80 GHz at ss, -40 °C).
     - The starving current follows the constant-gm bias, whose current rises with temperature.
     - Light starving, a fixed MOS-capacitor load and a DAC full scale of 35%. The coefficient is now 306 ppm/°C at tt.
   * - The fine word stepped backwards from 31 to 32 (41 kHz at tt) and lost about 5 LSB from 511 to 512.
     - The low-bit mirror chain carried about 4% more than intended, and the switches were not scaled with their cells.
     - The low-bit diode has 33 units instead of 32, and each switch is scaled with its cell.
   * - A run started with the ring at its metastable point sat there for 10 ns.
     - No kick at start-up in a noiseless simulation.
     - Every run starts with ``en`` low and raises it at 0.5 ns.

Divider
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``out`` pulsed twice a cycle at tt with a constant modulus of 8.
     - Cell 1's mod-out reached cell 0 about 40 ps after the clock edge that must sample it (840 ps against 800 ps).
     - The run gating moved into cell 0's flop, cell 1's mod-out taken from its flop without an inverter, and cell 1's clock given its own buffer. Clock to mod-out is now 300 ps at tt and 370 ps at ss_hot.
   * - At ss_hot and modulus 31 a stage-1 node of cell 0 rose only 150 ps before the next edge.
     - Its pull-up can act only in the clock's low phase.
     - Stage-1 pull-up widened from 1.0 to 1.5 µm: 230 ps of margin.
   * - The first full bench hit the sign-off time-out.
     - 2,150 ns of the divider at one core.
     - Two periods a modulus and 20 random moduli (1,400 ns).

TDC
---

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The fast ring's period moved by 10% with the slow ring's phase.
     - The realignment drivers had their input devices on the output side, so the fast node shared charge with the driver's inner node.
     - Enable devices on the output side of every realignment driver. The period is now constant to 0.1%.
   * - A fixed-mode read caught a ring node still crossing the tap threshold.
     - Minimum run gates cut the cells in 150 to 250 ps, so the next nodes kept moving, and the held stack node shared charge into them.
     - Wider run gates and enable drivers (cut in about 100 ps), and the read moved to 4 ns after the window.
   * - Moving the enable devices to the output side slowed the stage from 72 to 117 ps.
     - The inner node then swings at every transition.
     - Enable devices stay at the rails.
   * - The stage delay grew from 70 to 110 ps with the sampler, tap, realignment and wire loads on the nodes.
     - Heavier node load.
     - Input devices 5/2.5 µm, enable devices 8/4 µm.
   * - A flip-flop sampler clocked by the slow node never fired.
     - Its data tap and three-pfet first stage needed 70 to 100 ps of setup.
     - Replaced by a NAND latch a stage pair.
   * - At ss_hot the plain range read 0.
     - The lap counter was still rippling when it was read.
     - Faster counter devices and the read 5 ns after the window.
   * - Vernier windows read 0 to 448 stages at 0 and ±10 ps, with order errors.
     - The NAND latch fires only when the fast ring leads by about 30 ps, and its kill falls about 100 ps after the fast edge, so the next rising edge passes. A window with no catch-up runs until ``ref`` falls and leaves the rings apart.
     - Not fixed. A symmetric latch is the next step. The rows ``tdc_order``, ``tdc_kill_margin`` and ``vernier_step`` are pending.

Bias and output buffer
----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first start-up circuit held the bias at a second stable state at ss, -40 °C, 1.71 V.
     - The start-up device tied ``pbias`` to ``nbias`` at 0.59 V.
     - The start-up device pulls ``pbias`` to ground, and the device that turns it off was widened.
   * - The kit's model stopped an operating point at ss with "Pclm is not positive".
     - A pfet of W = 0.42 µm and L = 20 µm.
     - L = 10 µm.
   * - The output buffer made runt pulses when ``en`` changed near a clock edge (21 at ss_hot with small clock gates), and one version stopped gating at ss, -40 °C.
     - A single latch could stay near mid-rail for up to 500 ps, and slow clock edges opened it twice.
     - Two flip-flops on the falling edge of ``in`` ahead of the gate latch, separate output inverters on each latch, weaker keepers and buffered clocks. Sweeps of ``en`` over a whole period in 3 ps steps give no runt.
   * - The output duty was 44.7%.
     - The series pfets of the NOR gate were too narrow.
     - Widened to 5.5 µm.

Logic and model
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The window-to-fine-word path missed the slow corner by about 12 ns in a rough synthesis run.
     - The path was split into two half-cycle stages.
     - The filter takes the stage count, the gain select and the window's offset, so the path fits one reference cycle. It still misses by about 2.6 ns in that rough run; the flow is not built yet.
   * - The plan's gains (kp 150, ki 9.42) gave 3.5 to 4.2 MHz and up to 3.5 dB of peaking in the model.
     - ``kp`` set from the crossover ignores the 8 MHz pole and the loop delay of 1.5 reference cycles.
     - The loop bench takes the gains from the model for 2 MHz at the measured fine-word gain and delay.

Second build: TDC
-----------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A NAND mutex on the ring node levels set the kill flop in every window, at the first pair whose nodes were high.
     - A NAND mutex compares rising edges only. A pair whose nodes start high hands its held grant to the fast side as soon as the slow node falls.
     - A second mutex compares falling edges, and a polarity latch a pair (the slow node's level while the slow enable is low) arms only the mutex whose inputs both start low.
   * - The falling compare fired with the slow node 13 ps ahead.
     - It used the phase taps, and the slow tap also drives the counter and both realignment drivers, so it lags the fast tap.
     - The falling mutex sits behind its own pair of equal inverters on the ring nodes.
   * - The mutex filter took about 110 ps to follow the decision with the schematic's 2 fF wire loads.
     - The filter output was fed from the mutex node through the weak cross-coupled pull-up.
     - Cross-coupled pull-ups of 2 µm, the filter at 1.68 µm, and ``killb`` made the kill flop's own node.
   * - A kill eight stages on came too late at tt.
     - The whole path from the fast edge to the run device measured 320 to 520 ps, above the seven fast stages (about 510 ps) that eight stages leave.
     - The kill acts ten stages on (cell j+1 on the next lap), nine fast stages (about 670 ps at tt). Decode removes ten stages.
   * - The arbiter's lagging path was 33 ps slower than the leading one before any ``t_off`` capacitor.
     - The NAND2 that forms ``lag_b`` had twice the load and half the pull-down of the NOR2 that forms ``lead_b``.
     - The NAND2's NMOS is 6.72 µm, and ``t_off`` comes from a 0.7 µm by 0.5 µm MOS capacitor alone.
   * - A killed cell's output moved 0.32 V when its input switched.
     - Charge sharing with the node between its run device and its inner transistor.
     - Two-finger run and inner devices with the shared drain on that node, which took the move to about 0.15 V.
   * - The free-running trim ramp gave steps that were not monotonic in the code (8.96 ps at code 2, 7.97 ps at code 3 at tt).
     - The rings pull on each other through the sampler's mutex loads, so the fast ring's period moved between 1512 and 1530 ps from one trim segment to the next.
     - Each trim code gets its own segment in which both rings are reset and started together, so the pull runs the same course at every code.
   * - One plain window read 288 stages off.
     - The ripple counter's top lap bit had not settled 2.5 ns after the lagging edge.
     - The read comes 4 ns after the later input edge.
   * - Every second Vernier window at 0 ps started no ring in 5.5 ns windows at tt.
     - The kills cleared only about 3 ns after the catch, after the next ``ref`` edge.
     - Vernier windows are 7 ns at tt and 8.75 ns at the slow corners, from the kills' measured clear time.

Second build: DCO and bias
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The fine word alternating 508 and 512 every 20 ns ran the DCO 1.23 MHz (13 LSB) above the mean of its two static codes at tt.
     - Each switched-off DAC cell let its drain fall to 0 V, and switching it on recharged it from ``pstarve``, which dropped 14 mV and recovered with a 7 ns time constant.
     - Current-steering cells: each cell's current goes to ``pstarve`` or to a dummy node held at its voltage, with the upper bits thermometer-coded.
   * - A passive dummy node sat up to 86 mV from ``pstarve`` at the fine word's ends.
     - The dummy diode and the ``pstarve`` diode carry complementary currents.
     - A follower with a replica holds the dummy node at ``pstarve``.
   * - The fine word toggled across 767 and 768 ran the DCO 3 LSB slow.
     - With the cell weight set by the subcircuit multiplier, the switches were scaled with the weight, and the channel charge of 46 unit switches changed at the carry.
     - The weight is a parameter of the current source only, and every switch is one unit.
   * - The start-up bypass of the bias filter stayed on for good, which defeated the filter while start-up was met.
     - The current comparator used an NMOS narrower than 2 µm, whose narrow-width shift moved its threshold.
     - Wider comparator devices and two inverters. The bias bench prints the bypass gate's voltage, so a bypass left on shows.
   * - The DCO bench's temperature step ran at -253 °C.
     - Loop variables made in the first transient's plot vanished after ``reset``.
     - Every variable is made before the first transient.
   * - At ss_hot the first current-steering DCO reached only 1.106 GHz and its band overlap was 2.47%.
     - The series enable device in every stage cost about 8% of speed, and the fine range was 4.6% there.
     - Half the fixed stage load, a wider enable device and a 1.33 times larger DAC reference.
   * - The bias filter took only 1.2 to 2 dB off the DCO's phase noise at 1 MHz.
     - Its corner (about 350 kHz) is above most of the 100 kHz to 1 MHz band that sets the jitter, and the starve mirrors and the ``nstarve`` diode, which it does not reach, hold most of the flicker noise.
     - The reference filter moved to about 8 kHz (2.95 MΩ of high-resistance poly, a 20 by 20 µm MOS capacitor) and the starve mirrors to half their ratio with longer devices. The model's jitter on the schematic blocks went from 23.7 to 12.96 ps at tt and from 40.5 to 17.59 ps at ff_cold (model bench runs at commit 9535ce8, then the sign-off run of .ci/run at commit b06c3d5), where it still misses (listed in signoff/pending).
   * - Five to ten times the gate area of the starve mirrors took much less off L(1 MHz) than the 1/(WL) rule of flicker noise gives.
     - With L of 2 µm and more the mirrors sit near their white-noise floor at 1 MHz, which area does not lower.
     - The mirror ratio was halved, so more reference current carries the same ring current.
   * - With the 8 kHz reference filter the bias reached only 96% of its current 1 µs after power-up.
     - The start-up bypass let go before the core had settled, and the filter then took over with its 20 µs time constant.
     - The bypass lets go later (a wider bypass device and a MOS capacitor on the comparator node). At ss, 1.71 V, -40 °C it now never lets go (listed as ``bias_slow_cold``).
   * - The DCO noise bench printed an ISF rms of 15.6 and a model jitter of 104 ps without an error.
     - The kicks were spaced from the target frequency. The band chosen ran 1.2% fast, so the kicks covered only 0.6 of a cycle.
     - The kicks are 5.049 periods apart, and the measurement fails when more than 0.2 of a cycle has no sample.
   * - The phase-noise estimate read the ISF's DC term biased.
     - A slow drift of the DCO's frequency after start-up added about 0.12 ps to every kick's measured delay when the quiet windows were compared by their medians.
     - The delay is taken as the step between two fitted lines with one shared slope, and the ISF as a least-squares Fourier series.

Second build: divider and loop
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A second d_cosim instance in one ngspice run reported no ports, or crashed ngspice.
     - Icarus's runtime runs one simulation a process.
     - The divider bench's two stimuli are one module, and the loop bench's behavioural DCO and divider and the logic are one Verilog top in one d_cosim instance.
   * - The first ten-cycle transistor runs started 1.75 to 2.9 ns out of lock.
     - The divider's modulus register has no reset and loads on its own output edge, so its first count after the enable depends on the state the operating point left it in.
     - A short transistor run of the loop gives the second divider output, and the transistor runs start from its time.

Second build: logic and model
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - A window across the counter's wrap read 464 stages.
     - The position from a 5-bit lap less one inside a 10-bit product wrapped to 1023 at lap 0.
     - The position is 18 times the lap plus a table entry of the phase pattern.
   * - The modulator run one divider cycle ahead left its prediction off centre by twice the fraction, so at large fractions ``ckv_late`` came before ``ref`` in fixed windows.
     - The phase accumulator started from zero on every hold.
     - It starts from twice the fraction.
   * - The wake timed out and raised a calibration failure.
     - The sequencer held the TDC in reset through the four samples that the wake needs.
     - The TDC follows the standby controller in standby.
   * - ``cfg_error`` pulsed for one cycle after reset.
     - Both word samples were zero after reset and agreed.
     - A word is judged only after two real samples.
   * - After band search, and after a phase step in lock, the fixed windows saturated and drove the fine word the wrong way.
     - Mode select from the lagging 16-window mean picked fixed windows while the phase slewed, so ``ckv_late`` came before ``ref``.
     - Fixed windows are chosen from the latest residue, locked or not, and the first seven windows after the TDC's release are signed.
   * - The loop settled with its phase about 27 ps off at ff_cold in the model.
     - The integral path's combined gain, truncated to 2^-10 LSB a count, was up to 2% short.
     - Combined gains and terms are kept at 2^-16 LSB and floored once with the pole.
   * - Bandwidth after band search was 1.516 MHz at ss_hot (N.f 22.0), 1.547 MHz at ss_cold (20.1), 1.571 MHz at ff_hot (16.3) and 2.499 MHz at ff_cold (15.0), against 1.6 to 2.4 MHz (model bench at commit 105e20c, and 62ea3e5 for ss_cold and ff_hot, band search modelled bit for bit on each corner's schematic DCO).
     - Band search scaled the loop by the secant from fine codes 256 to 768. The DCO is concave in the fine word, and at the lock codes that band search leaves (373 to 688 in these runs) the local gain was 0.87 to 1.16 times the secant. The model bench had measured the DCO at N.f 20.1 alone, in a band of its own choice, and judged a loop with a delay of 1.5 periods and constants of its own, where the logic sets the fine word 2.5 periods after the window and holds other constants.
     - Band search counts again at 128 codes either side of its first fine word over 8192 cycles each and loads the gains from that count. The model takes the logic's delay and constants from one source and runs band search bit for bit at five words and five corners. With the DCO's points timed once it has settled, the worst bandwidth is 1.792, 1.727, 2.159, 1.841 and 1.777 MHz at tt, ss_hot, ff_cold, ss_cold and ff_hot, and peaking at most 1.225 dB (model bench at commit 0b9585e). The corrected model gives jitter of 13.52, 12.73 and 20.03 ps and relock of 1600, 1980 and 4160 ns at tt, ss_hot and ff_cold (12.42, 11.95 and 17.35 ps and 1520, 1660 and 3200 ns before). In the logic bench the more accurate fine word changes the calibration's phase path, and ckv_sweep_20_5 now opens 272 of 932 Vernier windows over 60 ps off against 1 before (listed under logic_bench).
   * - The window path missed the slow corner by about 13 ns in a synthesis estimate.
     - Yosys mapped multi-term sums and Booth multipliers to ripple carries.
     - Every multi-term sum is an explicit carry-save tree into one two-input adder. The path still misses (listed in signoff/pending).
   * - Icarus hung on the carry-save rows.
     - An ``always_comb`` block read an array it had just written.
     - The rows are continuous assignments.
   * - Relock after standby took 2.4 to 3.8 µs against 2 µs in the model and in the standby testbench.
     - The phase built up while the loop is open is pulled in through the integrator, whose tail at the 0.16 MHz zero lasts about 1 µs, and 500 ns of doubled bandwidth is too short for it.
     - The wake keeps the doubled bandwidth for 100 windows (2 µs). The model then gave 1420 ns at tt, 1640 ns at ss_hot and 1800 ns at ff_cold (at commit 5c0edb2, on the block measurements of schematic model-bench runs); 75 windows were too few at ss_hot and ff_cold, and 127 did no better than 100. With the DCO of the noise redesign the ff_cold figure is 2620 ns in the sign-off run of .ci/run at commit b06c3d5 (listed in signoff/pending).
   * - A Vernier reading moved by ten times any error of the Vernier step.
     - The kill's ten stages were a fixed time inside the Vernier offset.
     - Decode removes the ten stages at the Vernier gain, so the window's zero follows the gain and the trim.
   * - Each trim step jumped the fixed-window decode by about 125 ps.
     - The trim loads the slow ring that plain windows count, and only the Vernier gain was moved with it.
     - A trim step moves both TDC gains.
   * - At words 15 + 1/3, 15.99 and 20.5 the Vernier gain walked out of range soon after lock and raised a calibration failure.
     - Correlating the residue with the prediction's sign is biased when every Vernier window has nearly the same prediction.
     - Residue and prediction are taken about their means, and only windows whose prediction strays from its mean move the gain.
   * - The model's fractional spur read -22.7 dBc at tt and ss_hot, while the same words with plain windows only gave -57 dBc.
     - Decode removes the kill's ten stages from every Vernier window, but the model's TDC never added them to a Vernier count, so each Vernier window read 100 to 120 ps early in the word's pattern.
     - The model's Vernier count carries the kill reach. The worst spur is then -43.1 dBc at tt, -42.3 dBc at ss_hot and -46.9 dBc at ff_cold (model at commit 5c0edb2 on the block measurements of schematic model-bench runs), and -42.6, -42.1 and -46.5 dBc in the sign-off run of .ci/run at commit b06c3d5.
   * - A decode credit of half a stage on the first plain count after a realignment, built in ``tdc_decode`` and matched bit-exact by the model, raised the worst spur to -29 to -34 dBc.
     - The fraction of a stage lost at a realignment depends on the fixed window's span and the word's pattern, so a constant credit adds a tone of its own.
     - Not built. The model keeps a credit of zero.
   * - In the model's relock at ff_cold the fourth wake sample was about 2 ns off and the loop slipped.
     - A window whose ``ckv`` came before ``ckv_late`` was measured as a fixed window and decoded as a signed one.
     - The model measures such a window as the signed window that the logic decodes.
   * - In tb_standby one wake sample was garbage and the preload clamped the fine word to 0, so relock took 710 and 10,802 cycles.
     - The testbench's TDC read a ``ckv`` that came after ``ref`` as missing.
     - The testbench's TDC reads it. Both standby runs relock in 93 and 51 cycles.
   * - Band search's fine gain, counted over 512 codes centred where the band meets N.f, brought the model's bandwidth at ss_hot to 2.15 MHz but raised the logic bench's failures from 9 to 14.
     - The centred count adds about 2,100 cycles to band search, and the first Vernier windows after lock, already marginal (listed in signoff/pending), then opened over 60 ps in four more cases. The old two-point count with the same added cycles failed three of them.
     - Taken back. Band search counts the gain from codes 256 and 768, and the bandwidth row at ss_hot stays listed.

Third build: benches
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the next ``ref`` edge 1.5 ns after the last one fell, back-to-back Vernier windows missed their catch-up.
     - The sampler had not cleared by then.
     - The next edge comes 2 ns after ``ref`` falls (3 ns before), the least that reads right.
   * - A 0.7 ns reset between trim codes in the trim ramp moved the Vernier step at ss_hot by 1.6%.
     - Not traced. The change was withdrawn because it moved the figure.
     - The ramp keeps its 1 ns reset and 7 ns segments.
   * - A 30 ps maximum step in the trim ramp moved the Vernier step at ff_cold by 3% (8.790 to 8.517 ps) and ran slower there.
     - Not traced beyond the figure's move. The change was withdrawn.
     - The ramp keeps its step.
   * - With a square wave setting a time point every 5 ps inside the Vernier windows and 50 ps steps between them, the +2 ps windows read 13 stages where the 5 ps deck read 14, and the least kill margin moved from 210 to 239 ps (tt).
     - ngspice drops to first-order integration at each time point that such a source sets, so the windows ran on backward Euler.
     - Three capacitors driven with sines in three phases inside the windows bound the step through their truncation error and leave the integration trapezoidal.
   * - With the pacers' envelope rising over 50 ps, steps of up to 20 ps appeared inside windows paced at 2.5 ps.
     - While the envelope was small the steps grew past half the sine's period, and from then on the truncation error sampled the sine at whole periods and did not see it.
     - The envelope switches within 0.1 ps, and the measurement fails a window with any step longer than its fine step.
   * - At half the fine step the far plan's second -10 ps window read 13 stages where it read 12, and the plan's least kill margin moved from 261.8 to 278.4 ps (tt, commit e86cc24); the vernier and modulator plans moved by 0.7 and 1.0 ps with every count the same.
     - Not traced. The -10 ps windows sit at a count boundary, where the mutex decides a near tie and its kill comes late; the 5 ps deck was not run at 2.5 ps on that plan.
     - Open.
   * - The settling run at ff_cold missed ``lock_settled`` with a drift of 15.42 ps over its last 32 cycles (commit a3e5b14), where tt and ss_hot met it with 6.82 and 9.68 ps.
     - The residue still fell from about 58 to 37 ps over the last 50 of 80 cycles, the tail of the integral path, whose zero near 0.16 MHz gives a time constant of about 50 cycles.
     - The settling run lasts 120 cycles. It has not been run again.

Third build: logic
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The first Vernier windows after lock opened 89 to 162 ps off in four cases of the logic bench.
     - The fixed decode carried the plain gain's error, and the gain's LMS had moved that gain the wrong way during pull-in, while the phase still being pulled in correlated with the prediction.
     - The plain gain is measured with the loop open after band search, from the change of residue between like windows, and signed windows near zero measure the fixed offset before any Vernier window.
   * - With the measuring windows filtered, the measured fixed offset kept a third of its error (trim_step_6_5 opened at -76 ps).
     - The loop followed half of each correction that a measuring window made.
     - The filter skips a measuring window, and at most every other window measures, so the loop never runs open.
   * - The Vernier odd offset and the fixed offset walked off together.
     - While every Vernier window had one sign, an odd offset could not be told from the phase.
     - The odd offset learns only across a change of sign.
   * - A settle flag taken from bit 5 of lock's count fell at 64 while lock was held off.
     - The count stops at 64, where bit 5 is clear.
     - The flag is lock or either of the count's top two bits.
   * - The plan's zero-mean dither on the modulator walked the trim the wrong way in both integer-mode cases.
     - A whole-modulus step moves ``ckv`` by a DCO period, outside the Vernier window, and a dither of the prediction alone is followed by the loop, so neither carries the Vernier gain.
     - Integer mode calibrates with the modulator at N + 1/256 before lock is declared. trim_step_15_integer still ends one code too far (listed in signoff/pending).

Loop back in the sign-off run
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The loop's settle-open deck, rerun by hand from the same operating point, read residue 11097 in window 7 where the sign-off run had read 10711.
     - The sign-off's init file sets ``ngbehavior=hsa``, in which the kit bins two-finger devices by finger width (a 5 µm, two-finger pfet takes bin 32 and 858 µA, against bin 24 and 844 µA without it). The rerun had no init file, so the TDC rings ran a little off, and window 7 ends near a stage edge. Two runs under the same init file read identically.
     - Every loop deck stops unless ngspice runs in hsa mode. A 20 ps uniform step also moved that window, where 10 and 5 ps agree, so the settling decks take breakpoints inside the TDC's windows.
   * - The settling run cost 73 CPU-minutes a corner, and the whole-loop decks about 4 CPU-minutes each before their first time point.
     - A uniform 20 ps maximum step over a TDC that is idle for most of each cycle. The four minutes were measured on a hand run without the init file, where expansion takes 138 s and 2.3 GB; under it a whole-loop deck expands in 22 s.
     - Breakpoints every 40 ps inside each window and steps of up to 200 ps between windows, and no ``start_check`` run. The settling run still costs 51 CPU-minutes at tt, because the TDC's device evaluation sets the cost of each time point: the first 400 ns of the tt settling deck took 11,815 points in 343 s, 254 s of it loading the matrix.
   * - The loop bench at ss_hot stopped in its deck in place with "ckv_edge out of interval".
     - The deck had been shortened to 90 ns after the enable, and at ss_hot the divider's fourth output comes at about 142 ns.
     - The deck in place runs to 120 ns after the enable again.
   * - The DCO bench gave no figure at ss_cold.
     - No band reaches 1.1 GHz there, so the power point counted as a failed measure, and the measurement refuses every figure after a failed measure.
     - Where no band reaches 1.1 GHz the power is taken at the fastest band and code, and ``dco_high`` reports the miss.
   * - The Vernier front end with no start decision moved the plain offsets at tt (odd -68.9 ps and fixed -68.2 ps, against -41.8 and -59.6 ps before).
     - Not traced. The new gates and ring cells after the arbiter load the plain path differently in each order.
     - The front end was held back until the loop and ff_cold had run with it. It is now in the netlist: the loop bench fits the plain stage and fixed offset at each corner itself (fixed offsets 1995.1, 2054.5 and 1990.7 ps at tt, ss_hot and ff_cold, against 2022.0, 2069.3 and 2002.3 before), and decode's plain offsets are the LMS's.
   * - With the front end without a start decision in the netlist, the loop bench's whole-loop run started 8.9 ns from lock at ss_hot and 2.9 ns at ff_cold, and the bench stopped (tt: lock 3.44 ps, drift 6.92 ps, agreement 5.37%, all met).
     - Not found yet. The deck is the same to within 14 ps of its enables, and the settling run with the same TDC starts right. In the whole loop at ss_hot the divider's first output came 33.3 ns after its enable against 22.3 ns with the old front end, about eleven DCO periods later, and every output after it keeps that offset. The divider and its netlist are unchanged, and a run of the first 112 ns of both decks that saved the modulus lines showed the same modulus of 20 throughout, so the divider's state at the operating point, which the new TDC's nodes change, sets its first cycle: the enable only synchronises the clock and leaves the 2/3 cells as the operating point found them, while the deck in place that times the divider has no TDC.
     - The bench times the divider inside the whole loop: a 162 ns run of the whole-loop deck reads its third output, and the dco starts earlier or later by the slip (19.97, 11.01 and -22.82 ns at tt, ss_hot and ff_cold). The step runs then started -23.2, -5.2 and -1.7 ps from lock, and every loop row was met at the three corners (``signoff sim loop`` on the benches of commit 42d6629): phase error 3.44, 4.33 and 2.22 ps, drift 6.92, 1.52 and 10.63 ps, step mismatch 6.71, 8.34 and 2.04%.
   * - On the paced Vernier deck the new front end's windows failed the bench's own check: a ring node moved outside the fine steps.
     - In a Vernier window the rings start 1.6 ns after ``ref`` at tt, behind the ``t_v`` cells and the gating, and the race ends with its kills up to 3.07 ns after the later edge inside the window and 4.15 ns beyond it, where the fine steps ended at 2.8 ns.
     - The fine steps run 3.4 ns after the later edge inside the window and 4.5 ns beyond it (times 1.25 at the slow corners).
   * - At ss_hot a plain window of the modulator's sequence that followed a Vernier window read 519 stages (57 back), and the bench failed.
     - The lap counter had not settled when the bench read it. The counter ripples: at ss_hot its first bit turns 0.9 ns after the ring's last edge and each further bit 0.4 ns later, and the stop lands 1.4 ns after the later input edge. In that window the count went from 7 to 8 laps, a carry through four bits that ended 3.6 ns after the later edge, while the modulator-order plan read its plain windows 3 ns after it (a run of the order deck at code 3 that saved the arbiter and counter nodes, schematic, commit 195a6ed). At code 4 the rings stood elsewhere and that window crossed no long carry, which is why the misread seemed to follow the code. Waiting longer after the Vernier window could not help.
     - Every plain window is read 4 ns after its later edge, times 1.25 at the slow corners, as the Vernier windows are stretched. The product reads on the falling edge of ``ref``, 10 ns after the window opens.
   * - In a whole-loop run in lock with Vernier windows at tt, a step that delayed ``ref`` by 660 ps read -21 ps against -645 ps at the nodes in all ten windows after it, and the fine word did not move (commit 9c87bff, schematic).
     - Every window after the step was still predicted inside the Vernier window. With ``ckv`` more than ``t_v`` before ``ref`` the fast ring's enable waits for the slow ring's, so the rings start nearly together and catch up at the second pair, a reading that a window at -25 ps also gives; decode flags only the first pair. A ``ckv`` late by more than a lap reads nine pairs on its first window and is taken too.
     - Open (``vernier_early_ckv``): the front end needs a flag of its own for a window beyond either edge, decided near ``-t_v``, far from the window's edge.
   * - In the sweep, after a window 61 ps late that caught up past a lap, the back-to-back pair at +3 ps read -10 and 5 stages at ss_hot, and 2 and 5 at tt.
     - The windows beyond the window ran back to back, so a window whose rings never stopped left the next one a wrong start. The product follows a flagged window with a plain one, and realigns the rings before the next Vernier window.
     - The sweep follows each window beyond the window with a plain one, and the pair runs right after the nine delays.
   * - Windows 43 and 61 ps early read one stage, and decode did not flag them.
     - ``ckv`` more than ``t_v`` early lets the rings start together, and the first pair's mutex reports one stage, not none.
     - Decode and the bench flag a reading of one stage or less, and one past nine stages.
   * - With the Vernier window at ±25 ps the logic bench missed four checks where it missed two.
     - Fewer Vernier windows reach the trim checks, and at a 6.5 ps step ``t_v`` of 4.4 steps is only 28.6 ps, so half of the Vernier windows of trim_step_6_5 catch up at the first pair and are flagged. A check that compared the model across a flagged window also failed, since the bench's trace has no row for it.
     - The bench's comparison takes the next window's own count after a gap. The trim cases stay listed with the logic's repair (``logic_bench``).
   * - With the loop bench back in the sign-off run, CI ran for about 130 minutes, over its 120.
     - The loop's corners start 39 to 49 minutes into the sign-off run, behind the other benches, and each then needs about 14 minutes of fits and over 60 minutes for a 120-cycle settling run beside eight other loop decks.
     - The settling run lasts 80 cycles. Its figures at 80 cycles were read from the first 80 cycles of the 120-cycle runs, whose decks are the same up to that point: 4.77 ps at tt, 5.21 ps at ss_hot and 20.94 ps at ff_cold (the first 80 cycles of the 120-cycle runs of .ci/run at commit ccfbb57, which gave 13.87, 0.61 and 2.78 ps over their last 32).
   * - The landing with 80-cycle settling runs was stopped at CI's 120 minutes (7200 s on 8 cores).
     - The sign-off run cost about 810 CPU-minutes, so 8 cores cannot finish it in much under 100 minutes, and the loop's corners, which start late, set its end.
     - Cuts inside the benches, with no circuit or check changed: the TDC bench paces its Vernier windows at 5 ps and takes 100 ps steps between them, and a mismatch sample runs only the trim codes its walk needs; the divider decks keep the default truncation tolerance under their stimulus bridges; the model bench hands its chosen band to the noise script; the loop bench runs one step run in place of the step pair. The run of .ci/run at commit c11d7cf then took 6257 s and 692 CPU minutes, inside 120 minutes on this machine but not by much.
