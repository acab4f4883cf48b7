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
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=bb_p dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=bb_n dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=path_p dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=path_n dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=a0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=a1 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=b0 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=b1 dir=in}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
L 4 -120 -100 -100 -100 {}
T {bb_p} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {bb_n} -95 -66 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {path_p} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {path_n} 95 14 0 1 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {a0} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
T {a1} -95 14 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
T {b0} -95 54 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
T {b1} -95 94 0 0 0.2 0.2 {}
L 4 0 140 0 160 {}
T {vss} 0 120 0 0 0.2 0.2 {hcenter=true}
T {@symname} -95 -165 0 0 0.3 0.3 {}
T {@name} 95 145 0 1 0.2 0.2 {}
