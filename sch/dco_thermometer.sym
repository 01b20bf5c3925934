v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=high dir=in}
L 4 -80 -20 -60 -20 {}
T {high} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=low dir=in}
L 4 -80 20 -60 20 {}
T {low} -55 16 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=t[2:0] dir=out}
L 4 60 0 80 0 {}
T {t[2:0]} 55 -4 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {@symname} -50 -36 0 0 0.2 0.2 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
