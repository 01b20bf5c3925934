* run device thresholds of the rings at 100 nA per square, at the sizes of the footer and header

vsupply vdd 0 {vdd}
vthn_d thn_d 0 {vdd}
vthn_g thn_g 0 0
xthn thn_d thn_g 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
vthp_s thp_s 0 {vdd}
bthp_g thp_g 0 v={vdd}-v(thn_g)
xthp 0 thp_g thp_s thp_s sky130_fd_pr__pfet_01v8 l=0.15 w=8 nf=2

.control
set num_threads=1
dc vthn_g 0 1.2 1m
meas dc vth_n when i(vthn_d)=-2.67u
meas dc vth_p when i(vthp_s)=-5.33u
.endc

.end
