v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=tap dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=tapd dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=open dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=open_b dir=in}
B 5 -62.5 117.5 -57.5 122.5 {name=arm_b dir=in}
B 5 -62.5 137.5 -57.5 142.5 {name=reset_b dir=in}
B 5 -62.5 157.5 -57.5 162.5 {name=rise dir=in}
B 5 -62.5 177.5 -57.5 182.5 {name=fall dir=in}
B 5 57.5 37.5 62.5 42.5 {name=kill dir=out}
B 5 57.5 57.5 62.5 62.5 {name=killb dir=out}
T {vdd} -55 -6 0 0 0.15 0.15 {}
T {vss} -55 14 0 0 0.15 0.15 {}
T {tap} -55 34 0 0 0.15 0.15 {}
T {tapd} -55 54 0 0 0.15 0.15 {}
T {open} -55 74 0 0 0.15 0.15 {}
T {open_b} -55 94 0 0 0.15 0.15 {}
T {arm_b} -55 114 0 0 0.15 0.15 {}
T {reset_b} -55 134 0 0 0.15 0.15 {}
T {rise} -55 154 0 0 0.15 0.15 {}
T {fall} -55 174 0 0 0.15 0.15 {}
T {kill} 55 34 0 1 0.15 0.15 {}
T {killb} 55 54 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 205 0 0 0.2 0.2 {}
