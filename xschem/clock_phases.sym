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
L 4 -120 -200 120 -200 {}
L 4 120 -200 120 200 {}
L 4 120 200 -120 200 {}
L 4 -120 200 -120 -200 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=i_p dir=in}
L 4 -140 -80 -120 -80 {}
T {i_p} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=i_n dir=in}
L 4 -140 -40 -120 -40 {}
T {i_n} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=q_p dir=in}
L 4 -140 0 -120 0 {}
T {q_p} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=q_n dir=in}
L 4 -140 40 -120 40 {}
T {q_n} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=ibias dir=in}
L 4 -140 80 -120 80 {}
T {ibias} -115 74 0 0 0.2 0.2 {}
B 5 137.5 -162.5 142.5 -157.5 {name=divider_bias dir=out}
L 4 140 -160 120 -160 {}
T {divider_bias} 115 -166 0 1 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=up0 dir=out}
L 4 140 -120 120 -120 {}
T {up0} 115 -126 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=up90 dir=out}
L 4 140 -80 120 -80 {}
T {up90} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=up180 dir=out}
L 4 140 -40 120 -40 {}
T {up180} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=up270 dir=out}
L 4 140 0 120 0 {}
T {up270} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=down0 dir=out}
L 4 140 40 120 40 {}
T {down0} 115 34 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=down90 dir=out}
L 4 140 80 120 80 {}
T {down90} 115 74 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=down180 dir=out}
L 4 140 120 120 120 {}
T {down180} 115 114 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=down270 dir=out}
L 4 140 160 120 160 {}
T {down270} 115 154 0 1 0.2 0.2 {}
B 5 -82.5 -222.5 -77.5 -217.5 {name=vdd dir=inout}
L 4 -80 -220 -80 -200 {}
T {vdd} -85 -195 0 0 0.2 0.2 {}
B 5 -42.5 -222.5 -37.5 -217.5 {name=vdd_drive dir=inout}
L 4 -40 -220 -40 -200 {}
T {vdd_drive} -45 -195 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 220 0 200 {}
T {vss} -5 180 0 0 0.2 0.2 {}
T {@symname} -115 -225 0 0 0.3 0.3 {}
T {@name} 115 205 0 1 0.2 0.2 {}
