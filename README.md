# watgro

watgro is a fractional-N digital PLL for the fabric clock of a network-on-chip on SKY130. It multiplies a 50 MHz reference to 0.75 to 1.1 GHz at 1.8 V (±5%) from -40 to 125 °C. A three-stage current-starved ring DCO with capacitor bands and a current-steering fine DAC is divided by a 2/3-cascade multi-modulus divider and compared with the reference by a time-to-digital converter made of two gated ring oscillators. The rings hold their node state between windows, so the TDC's quantisation error is first-order shaped. Each window is either plain (the slow ring counts it) or Vernier (``ref`` starts the slow ring and ``ckv``, a fixed delay of ring cells later, the fast ring, and a mutex at each stage pair stops both rings where the fast ring catches up). A MASH 1-1 modulator dithers the divider, and the logic subtracts the modulator's predicted phase from each TDC sample before a proportional-integral filter drives the DCO's fine word. The logic calibrates itself: band search measures the DCO's fine gain and loads the loop gains from it, and an LMS loop tracks the TDC's gains, offsets and trim.

```
           +--------------------------- logic (SystemVerilog, 50 MHz) ---------------------------+
ref ------>| cfg_regs -> sequencer -> band_search      tdc_decode -> pi_filter -> fine[9:0] band[5:0] |
           | lock_detect, standby_ctrl, lms_cal -> trim[2:0]   mash11 (ckv domain) -> div_mod[4:0]   |
           +----^---------------------------^-------------------------------|----------------------+
                | lap, ph, sign             | ckv                           v
ref -> tdc_arbiter -> gro_core -> tdc_sampler, tdc_counter             dco -> outbuf -> clk_out (200 fF)
          ^                                                             |
          +--------- ckv, ckv_late <- divider (2/3 cascade, 8 to 31) <--+
bias (constant-gm, filtered reference) -> dco
```

No block is drawn yet. The leaf blocks are xschem schematics in sch/. The DCO, the bias, the TDC's arbiter and its sampler are drawn by hand from small cell schematics; the divider, the output buffer, the gated rings (`gro_core`) and the TDC's counter are still written by the generators in scripts/schematics, which `make schematics` runs. The datasheet (doc/datasheet.rst) has the ports, registers and modes.

## Set-up

The project needs the tools below on PATH and SKY130 under `PDK_ROOT` (default /opt/pdk). Python packages are pinned in requirements.txt and installed into a virtual environment of the project's own:

```
make venv          # python3 -m venv .venv, then pip install -r requirements.txt
```

The Makefile puts .venv/bin first on PATH, so the benches that `signoff` starts use it. When `signoff` is run by hand, put it first on PATH too (`export PATH=$PWD/.venv/bin:$PATH`).

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification's limits |
| ngspice 45 with XSPICE and d_cosim | every bench, the loop with the logic co-simulated |
| Icarus Verilog 13 | the logic testbenches, the logic bench and d_cosim |
| xschem | netlists the schematics in sch/ |
| Yosys with read_slang, OpenROAD | the synthesis and timing estimate of the logic |
| tclsh 8.6 | benches and scripts |
| Python 3.11 with NumPy, SciPy, Matplotlib, pytest and cocotb (requirements.txt) | measurement code, the loop model, the logic bench, plots, unit tests |

## Use

| Job | Command | Time on 8 cores |
|---|---|---|
| netlists and the logic | `make all` | under a minute |
| unit tests of the measurement code, the model and the scripts | `make test-python` | about a minute |
| logic testbenches in Icarus (known misses in tests/logic/misses.txt) | `make test-logic` | about 5 minutes |
| the self-checking logic bench around the model, with the reset test | `make logic-bench` | about 20 minutes |
| one bench at one corner while designing | `signoff sim signoff/watgro.toml BENCH --corner tt` | minutes |
| the whole sign-off run | `make signoff` | see the results |
| everything CI runs | `make test` | |
| the whole transistor loop at tt, with its lock-transient plot | `make lock` | about an hour and a half |
| the loop's settle-open deck at tt run twice and at half its window pace | `make loop-repeat` | about an hour of CPU on three cores |
| the synthesis and placement estimate of the logic at the slow corner | `make synth` | a few minutes |

`make test` prints the open items of signoff/pending and runs `signoff run signoff/watgro.toml`, with the unit tests and the logic testbenches beside it. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is on the pending list. CI (.ci/run) makes the environment, runs `make test`, and prints its wall time, the core count and the CPU minutes of everything it ran. The specification's aim is 30 minutes on 8 cores, which is 240 CPU-minutes. The run of .ci/run in a clean clone of commit c32fd60 with an empty HOME took 4176 s (70 minutes) on 8 cores and 430 CPU minutes, and the one at bae3524, whose logic differs only in form, 3375 s and 365, both over the aim. In the sign-off run at bae3524 the TDC's corners took 22 to 25 minutes of wall time, the model's 13 to 16 at tt, ss_hot and ff_cold and 3 at ss_cold and ff_hot, the loop's 26 to 28 from 20 to 23 minutes in, the divider's 10 to 11, the DCO's 6 to 7, the power bench 9 and the logic bench 15, and the faults took 196 s after the rows. The TDC and loop benches took about twice as long in the run at commit 3fa39d4 (6543 s and 626 CPU minutes), though the TDC bench has not changed since and the loop bench only takes its delay from the model now, and both gave the same figures; the cause of the difference has not been looked into. This is listed in signoff/pending as ``ci_time``.

## Results

The table is made by scripts/results_table.py from the spec/values.csv of the sign-off run it names. Figures come from the schematic, from the loop model fitted to schematic benches at the same corner, or from the logic's RTL. The corners are tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C) and ff_cold (ff, 1.89 V, -40 °C), and for the DCO and bias rows ss_cold (ss, 1.71 V, -40 °C), where a starved ring runs slowest. Bandwidth and peaking are judged at ss_cold too and at ff_hot (ff, 1.89 V, 125 °C), after the logic's own band search on the corner's DCO, worst over N.f 15.0, 16.3, 18.5, 20.1 and 22.0. The pending list in signoff/pending holds every row that is not met, with its best figure and reason. The bias rows are timed from the end of a 1 µs supply ramp through 10 Ω; a faster ramp takes longer, and from a 10 ns ramp the filter release fails its 1000 ns at ss_hot.

<!-- results: generated by scripts/results_table.py -->
From the run of .ci/run in a clean clone of commit c32fd60 with an empty HOME. A blank cell has no value from that corner in the run; signoff/pending lists every unmet row.

| Row | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| dco_low | at most 0.75 GHz | 0.5568 | 0.4681 | 0.6669 | 0.3975 |  | schematic |
| dco_high | at least 1.1 GHz | 1.471 | 1.212 | 1.95 | 1.047 |  | schematic |
| dco_overlap | at least 3 % | 8.295 | 3.923 | 17.77 | 16.82 |  | schematic |
| dco_fine_excess | at most 1 LSB | 0.2665 | 0.3428 | 0.1607 | 0.532 |  | schematic |
| vernier_step | 8 to 12 ps | 9.16 to 10.46 | 9.89 to 11.47 | 8.55 to 9.51 |  |  | schematic |
| tdc_order | at most 0 | 0 | 0 | 0 |  |  | schematic |
| tdc_kill_margin | at least 30 ps | 191.8 to 283.6 | 256.8 to 423.5 | 178.4 to 249.6 |  |  | schematic |
| tdc_range | at least 8 ns | 9 | 9 | 9 |  |  | schematic |
| tdc_vernier_linearity | at most 0.5 steps | 0.361 | 0.278 | 0.381 |  |  | schematic |
| divider_moduli | at most 0 | 0 | 0 | 0 |  |  | schematic |
| divider_runts | at most 0 | 0 | 0 | 0 |  |  | schematic |
| bias_startup | at most 1000 ns | 313 | 427 | 201 | 495 |  | schematic |
| bias_filter | at most 1000 ns | 807 | 875 | 687 | 5.9e+04 |  | schematic |
| outbuf_edge | at most 200 ps | 101.3 | 117.8 | 87.2 |  |  | schematic |
| outbuf_duty | 45 to 55 % | 49.98 | 50.41 | 49.55 |  |  | schematic |
| power | at most 22 mW | 5.277 |  |  |  |  | schematic |
| bandwidth | 1.6 to 2.4 MHz | 1.792 | 1.727 | 2.159 | 1.841 | 1.777 | model on schematic blocks |
| peaking | at most 1.5 dB | 1.218 | 1.225 | 1.199 | 1.176 | 1.187 | model on schematic blocks |
| jitter | at most 15 ps | 13.52 | 12.73 | 20.03 |  |  | model on schematic blocks |
| jitter_stretch (stretch) | at most 11 ps | 13.52 | 12.73 | 20.03 |  |  | model on schematic blocks |
| spur | at most -35 dBc | -43.35 | -38.47 | -43.51 |  |  | model on schematic blocks |
| relock | at most 2000 ns | 1600 | 1980 | 4160 |  |  | model on schematic blocks |
| relock_stretch (stretch) | at most 1000 ns | 1600 | 1980 | 4160 |  |  | model on schematic blocks |
| lock_tt | at most 30 ps | 3.437 |  |  |  |  | schematic |
| lock | at most 30 ps | 3.437 | 4.326 | 2.215 |  |  | schematic |
| lock_settled | at most 15 ps | 6.918 | 1.522 | 10.63 |  |  | schematic |
| model_agreement | at most 20 % | 6.71 | 8.34 | 2.04 |  |  | schematic |
| loop_vernier | at least 5 |  |  |  |  |  | no value |
| logic_bench | at most 0 | 5 |  |  |  |  | RTL |
| logic_reset | at most 0 | 0 |  |  |  |  | RTL |
| flow_setup | at least 0 ns |  |  |  |  |  | no value |
| flow_hold | at least 0 ns |  |  |  |  |  | no value |
| flow_routing | at most 0 |  |  |  |  |  | no value |
| logic_power (stretch) | reported |  |  |  |  |  | no value |
<!-- end of results -->

The loop rows come from two runs at each corner, both in the sign-off run: a settling run and a step run. The settling run closes the loop with the TDC on transistors and the logic in d_cosim, while a behavioural DCO and divider stand in, fitted to the corner's own DCO and divider decks in the same bench run. It starts from codes loaded into the logic's registers with a 200 ps phase error and lasts 80 cycles, with fine time steps only inside the TDC's windows. The step run is a short run of the whole transistor loop from its preset state in lock, with a phase step of at least three plain LSB at its second window. The divider's first cycle after its enable follows the state in which the operating point leaves its 2/3 cells, so a 162 ns run of the same whole-loop deck first reads the divider's third output, and the DCO starts earlier or later by the slip (19.97, 11.01 and -22.82 ns at tt, ss_hot and ff_cold). The step run's residue over the ten windows from the step is compared with the model's response started from the residue measured at the step's window; the model runs without quantisation, so its response is scaled to that starting error, and it does not take the run's frequency error at the step (design review, C5). In the runs of .ci/run at commits 3fa39d4, bae3524 and c32fd60 the settling runs gave phase errors of 3.44, 4.33 and 2.22 ps and drifts over their last 32 cycles of 6.92, 1.52 and 10.63 ps at tt, ss_hot and ff_cold, and the step runs, which started -23.2, -5.2 and -1.7 ps from lock, a mismatch of 6.71%, 8.34% and 2.04% against the limit of 20%. Before the front end without a start decision came into the netlist, the drift at ff_cold was 20.94 ps (run of .ci/run at commit c11d7cf). Both runs still take plain windows only, with the LMS frozen (``loop_vernier`` in signoff/pending). The bench cost 96 to 106 CPU-minutes and 52 to 59 minutes of wall time a corner (`signoff sim` at commit 42d6629, three corners at once), against the plan's 40 and 30. The whole transistor loop at tt is `make lock`.

Every loop deck stops unless ngspice runs with the sign-off's init file (`ngbehavior=hsa`), because without it the kit bins the rings' two-finger devices by their whole width, and a window that ends near a stage edge then reads one stage apart.

## Runs outside CI

These runs are too long for CI. Each was run once, on the schematic, and its figures are kept here with the commit it ran on. A row that misses in them stays in signoff/pending. The loop bench's runs at b7b8ab0, 7f2683b and a3e5b14 ran it outside the sign-off run with an 80-cycle settling run, before it returned to the sign-off run; they hold the same bench, logic and circuits.

| Run | Commit | Figures |
|---|---|---|
| whole transistor loop at tt (`make lock`), doc/plots/lock_tt.png | 3afdbfa | 46 cycles from a 288 ps phase error: mean deviation 4.3 ps over the last 16 cycles, but the phase first rises by about 50 ps over four cycles and then settles toward about +50 ps, where the model's response from the same phase error settles toward -30 ps, so the drift over the last 32 cycles is 69.5 ps and the agreement with the model 88.5%. A whole run carries its start state (design review, C5), so the agreement row is judged on the step run, whose model starts from the error measured at the step. |
| loop bench at tt, outside the sign-off run | b7b8ab0 | phase error 3.62 ps (``lock_tt`` and ``lock`` met), drift 6.82 ps (``lock_settled`` met), step mismatch 1.75% (``model_agreement`` met), count error 0.02 LSB, correction of the right sign. Settling run of 80 cycles from 199 ps, step of 660 ps. 50 minutes on three cores. |
| loop bench at ss_hot (the same) | 7f2683b | phase error 2.97 ps, drift 9.68 ps, step mismatch 1.08%, count error 0.00 LSB, correction of the right sign: met. Settling run of 80 cycles from 200 ps, step of 840 ps. 51 minutes. |
| loop bench at ff_cold (the same) | a3e5b14 | phase error 1.58 ps and step mismatch 3.34% met, count error -0.46 LSB, correction of the right sign. Drift 15.42 ps over the last 32 cycles of an 80-cycle settling run (``lock_settled`` missed), while the residue still fell from about 58 to 37 ps on the integral path's tail. Step of 530 ps. 55 minutes. |
| loop bench at ff_cold, 80-cycle settling run and step pair (`signoff sim`) | 54672b3 | phase error 4.32 ps, step mismatch 2.03% (pair), count error 0.54 LSB, correction of the right sign: met. Drift 20.94 ps over the last 32 cycles (``lock_settled`` missed), the same as the first 80 cycles of the 120-cycle run. Settling run from 199 ps, step of 530 ps. 143.8 CPU-minutes, 65 minutes of wall time. |
| `make loop-repeat`: the loop's settle-open deck at tt twice, and once at half its window pace (20 ps) | cb89d14 | twice: every window and every measured edge identical (passed). Half pace: every window's reading identical and time stamps within a pace, but one measured edge moved 1.3 ps against the test's 1 ps (failed, listed under ``loop_repeat``). 16 minutes on two cores. |
| crossings of the output buffer: ss at 1.71 V and -40 °C, ff at 1.71 V and 125 °C, and ss_hot and ff_cold with the passives at the other extreme | 37bcb96 | edge 130.1, 97.2, 117.8 and 87.2 ps, duty 48.6 to 50.4%, no runts: met |
| crossings of the divider: ss at 1.71 V and -40 °C, ff at 1.71 V and 125 °C | 37bcb96 | 0 modulus errors, 0 runts, DCO-driven reach at 1.047 and 1.598 GHz counted right: met |
| crossings of the TDC, Vernier windows at 0, +2 and -5 ps | 60c1b8a | ss at 1.71 V and -40 °C: step about 12 ps, least kill margin 407 ps. ff at 1.71 V and 125 °C: step about 10 ps, kill margin 379 ps, but the killed node creeps 0.20 to 0.26 V within the window (listed as ``tdc_fast_hot``) |
| crossings of the DCO and the bias, whole benches: ss at 1.71 V and -40 °C, ff at 1.71 V and 125 °C | 37bcb96 | ss at 1.71 V and -40 °C: no band reaches 1.1 GHz (highest 1.047 GHz), and the bias starts in 495 ns but its start-up bypass never lets go (bypass gate at 1.707 V), so the reference filter is shorted there. Both are now judged at the corner ss_cold in the sign-off run (``dco_high`` and ``bias_filter``, listed). ff at 1.71 V and 125 °C: 0.615 to 1.598 GHz, overlap 3.84%, toggle excess 0.17 LSB, bias start-up 321 ns with the bypass released: met |
| crossings of the DCO and the bias in a short deck, before the noise redesign | 266b6a5 | ss at 1.71 V and -40 °C: highest band 1.073 GHz, bias start-up 105 ns. ff at 1.71 V and 125 °C: bands 1.534 to 1.594 GHz at the top, bias start-up 277 ns |

## Layout

| Folder | Contents |
|---|---|
| sch/ | xschem schematics of the leaf blocks and their hand-drawn cells |
| spice/ | hand-written levels above them (the TDC, the analog top) |
| logic/ | synthesisable SystemVerilog |
| benches/ | ngspice decks and bench scripts |
| measure/ | measurement code of the benches |
| model/ | the discrete-time phase-domain loop model and the logic's arithmetic in Python |
| scripts/ | schematic generators still in use, plots, the results table, the logic's reset defaults, synthesis |
| tests/ | unit tests, logic testbenches, the logic bench, test inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, plots |
