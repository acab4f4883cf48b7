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
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=in_p dir=in}
L 4 -120 -40 -100 -40 {}
T {in_p} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=in_n dir=in}
L 4 -120 0 -100 0 {}
T {in_n} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=nbias dir=in}
L 4 -120 40 -100 40 {}
T {nbias} -95 34 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=out_p dir=out}
L 4 120 -40 100 -40 {}
T {out_p} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=out_n dir=out}
L 4 120 0 100 0 {}
T {out_n} 95 -6 0 1 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vss dir=inout}
L 4 -60 100 -60 80 {}
T {vss} -65 60 0 0 0.2 0.2 {}
B 5 -62.5 -102.5 -57.5 -97.5 {name=vdd dir=inout}
L 4 -60 -100 -60 -80 {}
T {vdd} -65 -75 0 0 0.2 0.2 {}
T {@symname} -95 -105 0 0 0.3 0.3 {}
T {@name} 95 85 0 1 0.2 0.2 {}
