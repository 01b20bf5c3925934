# Plant of the logic bench at tt, 1.8 V, 27 C.
# The band ends, the fine gain and the slow-ring stage are the schematic figures of the first build's
# sign-off run at tt (dco: 0.571 to 1.461 GHz, 99.3 kHz per LSB near 1 GHz; tdc: 81.6 ps a slow-ring stage).
# The rest are the architecture's design values or assumptions, because no bench measures them yet:
# band bit errors, temperature coefficient, fine-word pole, jitter, t_off, kill stages and odd offset.

[reference]
frequency_hz = 50e6
duty = 0.5

[dco]
band0_center_hz = 1.3904e9     # band 0 at fine code 512
band_coefficient = 0.02081     # each band LSB of capacitance, relative to the fixed load
band_bit_errors = [0.03, -0.02, 0.04, -0.03, 0.02, -0.01]
fine_range = 0.1016            # codes 0 to 1023, relative to the frequency at code 512
fine_curvature = 0.0           # relative gain change from code 0 to code 1023
temperature_coefficient = -1e-3  # per C
fine_pole_ns = 7.0
jitter_ps = 0.3                # rms, each DCO period
start_delay_ns = 1.0

[divider]
late_delay_ps = 60.0           # ckv_late after two DCO periods

[tdc]
fast_stage_ps = 71.6
vernier_step_ps = 10.0         # at the reset trim code
trim_step_ps = 2.5             # Vernier step added by each trim code
t_off_ps = 25.0
kill_stages = 8
odd_offset_ps = 3.0            # left by the replica in signed plain mode, with the arbiter's sign
range_ps = 9000.0
