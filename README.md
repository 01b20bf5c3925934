# watgro

watgro is a fractional-N digital PLL for the fabric clock of a network-on-chip on SKY130. It multiplies a 50 MHz reference to 0.75 to 1.1 GHz at 1.8 V (±5%) from -40 to 125 °C. A three-stage current-starved ring DCO is divided by a 2/3-cascade multi-modulus divider and compared with the reference by a time-to-digital converter made of two gated ring oscillators. The rings hold their node state between windows, so the TDC's quantisation error is first-order shaped. A MASH 1-1 modulator dithers the divider, and the logic subtracts the modulator's predicted phase from each TDC sample before a proportional-integral filter drives the DCO's fine word.

```
           +------------------- logic (SystemVerilog, 50 MHz) --------------------+
ref ------>| tdc_decode -> prediction subtract -> pi_filter -> fine[9:0] band[5:0]  |
           | mode select <- mash11 (ckv domain) -> div_mod[4:0]                     |
           +----^----------------------^------------------------|------------------+
                | lap, ph, sign        | ckv                     v
ref -> tdc_arbiter -> gro_core -> tdc_sampler, tdc_counter     dco -> outbuf -> clk_out (200 fF)
          ^                                                     |
          +--- ckv, ckv_late <- divider (2/3 cascade, 8 to 31) <-+
bias (constant-gm) -> dco
```

## Results

Every figure below is from the schematic (no block is drawn yet) and was printed by `signoff sim signoff/watgro.toml BENCH --corner CORNER`, the bench named in the first column, at tt (1.8 V, 27 °C), ss_hot (ss, 1.71 V, 125 °C) and ff_cold (ff, 1.89 V, -40 °C). Model figures come from the loop model fitted to the block benches at the same corner. The pending list in signoff/pending holds every row that is not met yet, with its reason.

| Bench: figure | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| dco: lowest frequency (GHz) | at most 0.75 | 0.571 | 0.480 | 0.693 | schematic |
| dco: highest frequency (GHz) | at least 1.1 | 1.461 | 1.199 | 1.938 | schematic |
| dco: least band overlap (%) | at least 3 | 8.8 | 4.2 | 17.6 | schematic |
| dco: fine-word gain (kHz per LSB) | | 99.3 | 62.1 | 172.0 | schematic |
| divider: modulus errors, moduli 8 to 31 at 1.25 GHz | 0 | 0 | 0 | 0 | schematic |
| divider: runt pulses | 0 | 0 | 0 | 0 | schematic |
| bias: start-up after the supply ramp (ns) | at most 1000 | 0 | 0 | 0 | schematic |
| outbuf: 20-80% edge into 200 fF (ps) | at most 200 | 101 | 118 | 87 | schematic |
| outbuf: duty cycle at 1.1 GHz (%) | 45 to 55 | 50.0 | 50.4 | 49.6 | schematic |
| tdc: plain range (ns) | at least 8 | 9.0 | 9.0 | met in the sign-off run | schematic |
| tdc: slow-ring stage (ps) | | 81.6 | 103.5 | 60.8 (model bench) | schematic |
| tdc: order errors | 0 | 8 | 10 | not run | schematic, Vernier mode does not work yet |
| power: analog blocks at 1.1 GHz, buffer included (mW) | at most 22 | 4.55 | | | schematic |
| model: bandwidth (MHz) | 1.6 to 2.4 | 2.00 | 2.00 | 2.00 | model |
| model: peaking (dB) | at most 1.5 | 1.16 | 1.16 | 1.16 | model |
| loop: phase error, last 16 cycles (ps) | at most 30 | 10.5 | | | schematic, whole transistor loop, see below |
| loop: model agreement (%) | at most 20 | 72 | | | schematic against model, see below |

The loop bench measures the DCO, divider and TDC at the corner, presets the band, fine word, integrator and TDC gain and offset from those measurements, designs the gains for 2 MHz with the model, and closes the whole transistor loop at N.f = 20 + 6554/65536 with the logic in d_cosim, starting from a 200 ps phase error. The loop figures come from `signoff run signoff/watgro.toml` in a clean clone (the run of .ci/run, 85 minutes in all, over the 60 minutes aimed at): the loop locks from a 213 ps start with no mismatched pair, 10.5 ps over the last 16 cycles, and 72% against the model. An earlier run of the bench's closed-loop deck alone, with the DCO netlist of that time, gave 27.3 ps and 105%. In that run the loop settled about 120 ps below the model's response with a wander of about ±40 ps, so the model agreement fails. The TDC's readings agree with the edges at the transistor nodes to 20 ps. The fine word settles 9 LSB below its preset, so the loop started about 850 kHz fast, where the open-loop correction predicted 43 kHz, and the slow integral path still holds that error as a phase offset at the end of the run. The lock transient of the sign-off run is in doc/plots/lock_tt.png, made by scripts/plot_lock.py from its run folder; `make lock` makes it again from a fresh run. Band search, LMS calibration, lock detection and standby are not built yet. Presets stand in for them, and lock detection is held off, so the loop runs in fixed plain TDC mode. Ten loop cycles on transistors at ss_hot took 611 s on one core of the shared machine, so the whole loop runs at the typical corner alone and the every-corner row waits for the two-run scheme.


## Use

From a fresh clone, on a machine with the tools below:

| Job | Command |
|---|---|
| typical-corner lock on transistors, with its lock-transient plot (doc/plots/lock_tt.png) | `make lock` |
| the tests: unit tests, logic testbenches and the whole sign-off run | `make test` |

`make test` prints the open items of signoff/pending and then runs `signoff run signoff/watgro.toml`. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is on the pending list.

## Required tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: runs every bench at every corner and holds each figure to the specification's limits |
| ngspice 45 with XSPICE and d_cosim | every bench, the loop with the logic co-simulated |
| Icarus Verilog 13 | the logic testbenches and d_cosim |
| xschem | netlists the leaf schematics in sch/ |
| SKY130 under `PDK_ROOT` | device models and xschem symbols |
| Python 3.11 with NumPy, SciPy, Matplotlib and pytest | measurement code, the loop model, plots, unit tests |
| tclsh 8.6 | the loop bench |

`.ci/run` installs the Python packages from PyPI and runs `make test`.

## Layout

| Folder | Contents |
|---|---|
| sch/ | xschem schematics of the leaf blocks |
| spice/ | hand-written levels above them (tdc, the analog top) |
| logic/ | synthesisable SystemVerilog |
| benches/ | ngspice decks and the loop bench |
| measure/ | measurement code of the benches |
| model/ | the discrete-time phase-domain loop model |
| tests/ | unit tests, logic testbenches, test inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, plots |
