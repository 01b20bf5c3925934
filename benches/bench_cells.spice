* bench drivers: real edges and source impedance for clocks into the blocks

.subckt bench_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' nf=1 m=1
xn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad='w*0.29' as='w*0.29' pd='2*(w+0.29)' ps='2*(w+0.29)' nf=1 m=1
c1 y vss 3f
.ends bench_inv

.subckt bench_driver a y vdd vss
x1 a mid vdd vss bench_inv
x2 mid y vdd vss bench_inv
.ends bench_driver
