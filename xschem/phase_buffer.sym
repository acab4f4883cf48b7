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
B 5 -142.5 -2.5 -137.5 2.5 {name=in dir=in}
L 4 -140 0 -120 0 {}
T {in} -115 -6 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=phase dir=out}
L 4 140 -20 120 -20 {}
T {phase} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=inverse dir=out}
L 4 140 20 120 20 {}
T {inverse} 115 14 0 1 0.2 0.2 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vdd dir=inout}
L 4 -80 -80 -80 -60 {}
T {vdd} -85 -55 0 0 0.2 0.2 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
L 4 -40 80 -40 60 {}
T {vss} -45 40 0 0 0.2 0.2 {}
T {@symname} -115 -85 0 0 0.3 0.3 {}
T {@name} 115 65 0 1 0.2 0.2 {}
