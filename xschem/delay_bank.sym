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
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=bb_p dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=bb_n dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=delay0 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=delay1 dir=in}
B 5 97.5 37.5 102.5 42.5 {name=delay2 dir=in}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 -100 -60 -80 -60 {}
T {bb_p} -75 -66 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {bb_n} -75 -26 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {delay0} 75 -46 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {delay1} 75 -6 0 1 0.2 0.2 {}
L 4 80 40 100 40 {}
T {delay2} 75 34 0 1 0.2 0.2 {}
L 4 0 100 0 120 {}
T {vss} 0 80 0 0 0.2 0.2 {hcenter=true}
T {@symname} -75 -125 0 0 0.3 0.3 {}
T {@name} 75 105 0 1 0.2 0.2 {}
