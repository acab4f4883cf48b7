v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=start dir=in}
L 4 -140 -20 -120 -20 {}
T {start} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=stop dir=in}
L 4 -140 20 -120 20 {}
T {stop} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=out dir=out}
L 4 140 0 120 0 {}
T {out} 115 -6 0 1 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
L 4 -80 -80 -80 -60 {}
T {vdd} -85 -55 0 0 0.2 0.2 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=vdd_drive dir=inout}
L 4 -40 -80 -40 -60 {}
T {vdd_drive} -45 -55 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 80 0 60 {}
T {vss} -5 40 0 0 0.2 0.2 {}
T {@symname} -115 -85 0 0 0.3 0.3 {}
T {@name} 115 65 0 1 0.2 0.2 {}
