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
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=clk_p dir=in}
L 4 -140 -60 -120 -60 {}
T {clk_p} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=clk_n dir=in}
L 4 -140 -20 -120 -20 {}
T {clk_n} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=divider_bias dir=inout}
L 4 -140 20 -120 20 {}
T {divider_bias} -115 14 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=i_p dir=out}
L 4 140 -60 120 -60 {}
T {i_p} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=i_n dir=out}
L 4 140 -20 120 -20 {}
T {i_n} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=q_p dir=out}
L 4 140 20 120 20 {}
T {q_p} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=q_n dir=out}
L 4 140 60 120 60 {}
T {q_n} 115 54 0 1 0.2 0.2 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=vdd dir=inout}
L 4 -80 -120 -80 -100 {}
T {vdd} -85 -95 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vss dir=inout}
L 4 -80 120 -80 100 {}
T {vss} -85 80 0 0 0.2 0.2 {}
T {@symname} -115 -125 0 0 0.3 0.3 {}
T {@name} 115 105 0 1 0.2 0.2 {}
