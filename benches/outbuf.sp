output buffer into 200 fF at 1.1 GHz with enable toggles

.param period=0.909091n edge=60p

* dco level restorer, two inverters from a 50% pulse
vclock clock_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
xrestore_p1 clock_b clock_source vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 mult=1 m=1
xrestore_n1 clock_b clock_source 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
xrestore_p2 in clock_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 mult=1 m=1
xrestore_n2 in clock_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.26 nf=1 mult=1 m=1

* divider clock input beside the buffer
cdivider in 0 10f

* en steps through the phases of in by 1/32 of a period at each toggle
venable enable_source 0 pulse({vdd} 0 {25*period} 80p 80p {2*period+period/64} {4*period+period/32})
renable enable_source en 1k

* buffer on its own supply source for its power
vbuffer vdd_buffer 0 {vdd}
xdut vdd_buffer 0 in en out outbuf

* clock tree
cload out 0 200f

vdd vdd 0 {vdd}

.options method=trap
.control
set num_threads=1
tran 2p 145n 0 5p
wrdata outbuf_wave.txt v(out) v(en) v(vdd_buffer) i(vbuffer)
.endc
.end
