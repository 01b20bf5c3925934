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
L 4 60 -20 60 120 {}
L 4 60 120 -60 120 {}
L 4 -60 120 -60 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=vdd dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=a dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=tb2 dir=in}
B 5 -62.5 77.5 -57.5 82.5 {name=tb1 dir=in}
B 5 -62.5 97.5 -57.5 102.5 {name=tb0 dir=in}
B 5 57.5 37.5 62.5 42.5 {name=y dir=out}
T {vdd} -55 -6 0 0 0.15 0.15 {}
T {vss} -55 14 0 0 0.15 0.15 {}
T {a} -55 34 0 0 0.15 0.15 {}
T {tb2} -55 54 0 0 0.15 0.15 {}
T {tb1} -55 74 0 0 0.15 0.15 {}
T {tb0} -55 94 0 0 0.15 0.15 {}
T {y} 55 34 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.2 0.2 {}
T {@name} -50 125 0 0 0.2 0.2 {}
