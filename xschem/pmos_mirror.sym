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
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ref dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=out dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vdd dir=inout}
L 4 -100 -20 -80 -20 {}
T {ref} -75 -26 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {out} 75 -26 0 1 0.2 0.2 {}
L 4 0 60 0 80 {}
T {vdd} 0 40 0 0 0.2 0.2 {hcenter=true}
T {@symname} -75 -85 0 0 0.3 0.3 {}
T {@name} 75 65 0 1 0.2 0.2 {}
