# Plant of the logic bench at tt, 1.8 V, 27 C.
# DCO: the model bench's block measurements at tt on the first build's schematic DCO (band 20 at fine
# code 503 for N.f 20.1, 93 kHz per LSB from codes 256 to 768, band step 1.46%, +275 ppm/C from 27 to
# 47 C, fine-word pole 7.47 ns, start delay 516 ps), with the band ends of the first build's sign-off
# run at tt (0.571 to 1.461 GHz). TDC: slow-ring stage 81.6 ps from that sign-off run, t_off 25 ps from
# the TDC design at tt, and a kill reach of ten stages, from the redesigned sampler (the mutex of pair j
# stops cell j + 10 mod 9). The Vernier start delay t_v of 4.4 steps is the transistor TDC bench's at tt.
# The rest are design values or assumptions, because
# no bench measures them yet: band bit errors, jitter, Vernier step and trim step, odd offset.

[reference]
frequency_hz = 50e6
duty = 0.5

[dco]
band0_center_hz = 1.4345e9     # band 0 at fine code 512
band_coefficient = 0.02081     # each band LSB of capacitance, relative to the fixed load
band_bit_errors = [0.03, -0.02, 0.04, -0.03, 0.02, -0.01]
fine_range = 0.0947            # codes 0 to 1023, relative to the frequency at code 512
fine_curvature = 0.0           # relative gain change from code 0 to code 1023
temperature_coefficient = 275e-6  # per C
fine_pole_ns = 7.47
jitter_ps = 0.3                # rms, each DCO period
start_delay_ns = 0.516

[divider]
late_delay_ps = 60.0           # ckv_late after two DCO periods

[tdc]
fast_stage_ps = 71.6
vernier_step_ps = 10.0         # at the reset trim code
trim_step_ps = 2.5             # Vernier step added by each trim code
t_off_ps = 25.0                # signed plain windows, after the lagging edge
tv_steps = 4.4                 # Vernier windows: ckv starts the fast ring this many steps late
kill_stages = 10             # kill reach of ten stages, from the redesigned sampler
odd_offset_ps = 3.0            # left by the replica in signed plain mode, with the arbiter's sign
range_ps = 9000.0
