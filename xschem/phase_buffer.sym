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
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 100 60 -100 60 {}
L 4 -100 60 -100 -60 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=in dir=in}
L 4 -120 -20 -100 -20 {}
T {in} -95 -26 0 0 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=prompt dir=out}
L 4 120 -20 100 -20 {}
T {prompt} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=late dir=out}
L 4 120 20 100 20 {}
T {late} 95 14 0 1 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
L 4 -60 80 -60 60 {}
T {vss} -65 40 0 0 0.2 0.2 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=vdd dir=inout}
L 4 -60 -80 -60 -60 {}
T {vdd} -65 -55 0 0 0.2 0.2 {}
T {@symname} -95 -85 0 0 0.3 0.3 {}
T {@name} 95 65 0 1 0.2 0.2 {}
