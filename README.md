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

@@RESULTS@@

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
