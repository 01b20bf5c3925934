v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=in dir=in}
L 4 -100 -80 -80 -80 {}
T {in} -75 -84 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
L 4 -100 -40 -80 -40 {}
T {en} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pstarve dir=in}
L 4 -100 0 -80 0 {}
T {pstarve} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=nstarve dir=in}
L 4 -100 40 -80 40 {}
T {nstarve} -75 36 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=bandn[5:0] dir=in}
L 4 -100 80 -80 80 {}
T {bandn[5:0]} -75 76 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=bandp[5:0] dir=in}
L 4 -100 100 -80 100 {}
T {bandp[5:0]} -75 96 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=out dir=out}
L 4 80 -80 100 -80 {}
T {out} 75 -84 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=r dir=out}
L 4 80 -40 100 -40 {}
T {r} 75 -44 0 1 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 0 -140 0 -120 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
L 4 0 120 0 140 {}
T {@symname} -60 -110 0 0 0.2 0.2 {}
T {@name} 85 -135 0 0 0.2 0.2 {}
