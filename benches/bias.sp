bias start-up from a 1 us supply ramp

* supply ramp through 10 ohm
vsupply supply 0 pwl 0 0 1u {vdd}
rsupply supply vdd 10
vsense vdd vdd_bias 0

xbias vdd_bias 0 nbias pbias bias

* dco mirror gates, 20 of each
xloadn vdd nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=20 m=20
xloadp 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 mult=20 m=20

* probe mirrors, drains held at mid-rail
vprobe_n probe_n 0 pwl 0 0 1u {vdd/2}
vprobe_p probe_p 0 pwl 0 0 1u {vdd/2}
xprobe_n probe_n nbias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=1 m=1
xprobe_p probe_p pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 mult=1 m=1

.options method=trap
.control
set num_threads=1
tran 1n 5u 0 2n

let unit_n = -i(vprobe_n)
let unit_p = i(vprobe_p)
let last = length(unit_n) - 1
let final_n = unit_n[last]
let final_p = unit_p[last]
let supply_current = i(vsense)
let power = v(vdd)[last] * supply_current[last]

* a bias stuck at zero current leaves the figures unprinted, so the row fails
if final_n < 2e-6 or final_p < 2e-6
  echo "bias did not start: nbias mirror $&final_n A, pbias mirror $&final_p A"
  quit 1
end

* start-up is the time after the ramp until both mirror currents are and stay within 5% of final
let outside_n = (abs(unit_n / final_n - 1) gt 0.05) * time
let outside_p = (abs(unit_p / final_p - 1) gt 0.05) * time
let ramp_end = 1u
let settle = max(vecmax(outside_n), vecmax(outside_p))
let startup_ns = max(0, (settle - ramp_end) * 1e9)
let settle_vdd_v = v(vdd)[vecmax((time lt settle) * (vector(length(time)) + 1))]
let iref_ua = final_n * 1e6
let power_uw = power * 1e6

echo "startup_ns = $&startup_ns"
echo "settle_vdd_v = $&settle_vdd_v"
echo "iref_ua = $&iref_ua"
echo "power_uw = $&power_uw"
.endc
.end
