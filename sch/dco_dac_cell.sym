v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bit dir=in}
L 4 -80 -20 -60 -20 {}
T {bit} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=bias dir=in}
L 4 -80 20 -60 20 {}
T {bias} -55 16 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=pstarve dir=inout}
L 4 60 -20 80 -20 {}
T {pstarve} 55 -24 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=dummy dir=inout}
L 4 60 20 80 20 {}
T {dummy} 55 16 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {@symname} -50 -50 0 0 0.2 0.2 {}
T {@name units=@units} 65 -75 0 0 0.2 0.2 {}
