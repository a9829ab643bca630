v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
T {@symname} -20 -160 0 0 0.3 0.3 {}
T {@name} -20 145 0 0 0.2 0.2 {}
L 7 -140 -120 -120 -120 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vdd dir=inout}
T {vdd} -115 -126 0 0 0.2 0.2 {}
L 7 -140 -100 -120 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=vss dir=inout}
T {vss} -115 -106 0 0 0.2 0.2 {}
L 7 -140 -80 -120 -80 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vi dir=in}
T {vi} -115 -86 0 0 0.2 0.2 {}
L 7 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=vp dir=in}
T {vp} -115 -66 0 0 0.2 0.2 {}
L 7 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=b0 dir=in}
T {b0} -115 -46 0 0 0.2 0.2 {}
L 7 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=b1 dir=in}
T {b1} -115 -26 0 0 0.2 0.2 {}
L 7 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=b2 dir=in}
T {b2} -115 -6 0 0 0.2 0.2 {}
L 7 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vsb dir=in}
T {vsb} -115 14 0 0 0.2 0.2 {}
L 7 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ib dir=in}
T {ib} -115 34 0 0 0.2 0.2 {}
L 7 120 -120 140 -120 {}
B 5 137.5 -122.5 142.5 -117.5 {name=outp dir=out}
T {outp} 85 -126 0 0 0.2 0.2 {}
L 7 120 -100 140 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=outn dir=out}
T {outn} 85 -106 0 0 0.2 0.2 {}
L 7 120 60 140 60 {}
B 5 137.5 57.5 142.5 62.5 {name=lp dir=inout}
T {lp} 100 54 0 0 0.2 0.2 {}
L 7 120 80 140 80 {}
B 5 137.5 77.5 142.5 82.5 {name=ln dir=inout}
T {ln} 100 74 0 0 0.2 0.2 {}
