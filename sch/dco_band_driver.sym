v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -50 -40 50 -40 {}
L 4 -50 40 50 40 {}
L 4 -50 -40 -50 40 {}
L 4 50 -40 50 40 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=band dir=in}
L 4 -70 0 -50 0 {}
T {band} -45 -4 0 0 0.2 0.2 {}
B 5 67.5 -22.5 72.5 -17.5 {name=bandn dir=out}
L 4 50 -20 70 -20 {}
T {bandn} 45 -24 0 1 0.2 0.2 {}
B 5 67.5 17.5 72.5 22.5 {name=bandp dir=out}
L 4 50 20 70 20 {}
T {bandp} 45 16 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {@symname} -45 -36 0 0 0.2 0.2 {}
T {@name m=@m} 55 -55 0 0 0.2 0.2 {}
