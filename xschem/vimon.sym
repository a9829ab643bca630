v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -60 -80 -60 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 7 -100 60 -80 60 {}
L 7 80 -20 100 -20 {}
L 7 80 20 100 20 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vi dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=ib dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=vi_lo dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vi_hi dir=out}
T {vdd} -75 -66 0 0 0.2 0.2 {}
T {vss} -75 -26 0 0 0.2 0.2 {}
T {vi} -75 14 0 0 0.2 0.2 {}
T {ib} -75 54 0 0 0.2 0.2 {}
T {vi_lo} 75 -26 0 1 0.2 0.2 {}
T {vi_hi} 75 14 0 1 0.2 0.2 {}
T {@symname} -40 90 0 0 0.2 0.2 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
