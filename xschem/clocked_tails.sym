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
B 5 -142.5 -42.5 -137.5 -37.5 {name=clock_track dir=in}
L 4 -140 -40 -120 -40 {}
T {clock_track} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=clock_hold dir=in}
L 4 -140 0 -120 0 {}
T {clock_hold} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=bias dir=in}
L 4 -140 40 -120 40 {}
T {bias} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=tail_track dir=inout}
L 4 140 -40 120 -40 {}
T {tail_track} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=tail_hold dir=inout}
L 4 140 0 120 0 {}
T {tail_hold} 115 -6 0 1 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
L 4 -80 100 -80 80 {}
T {vss} -85 60 0 0 0.2 0.2 {}
T {@symname} -115 -105 0 0 0.3 0.3 {}
T {@name} 115 85 0 1 0.2 0.2 {}
