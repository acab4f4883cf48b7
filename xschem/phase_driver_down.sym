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
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=previous dir=in}
L 4 -140 -40 -120 -40 {}
T {previous} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=start dir=in}
L 4 -140 0 -120 0 {}
T {start} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=stop dir=in}
L 4 -140 40 -120 40 {}
T {stop} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=out dir=out}
L 4 140 -20 120 -20 {}
T {out} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=window_b dir=out}
L 4 140 20 120 20 {}
T {window_b} 115 14 0 1 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
L 4 -80 -100 -80 -80 {}
T {vdd} -85 -75 0 0 0.2 0.2 {}
B 5 -42.5 -102.5 -37.5 -97.5 {name=vdd_drive dir=inout}
L 4 -40 -100 -40 -80 {}
T {vdd_drive} -45 -75 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} -5 60 0 0 0.2 0.2 {}
T {@symname} -115 -105 0 0 0.3 0.3 {}
T {@name} 115 85 0 1 0.2 0.2 {}
