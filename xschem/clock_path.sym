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
L 4 -120 -180 120 -180 {}
L 4 120 -180 120 180 {}
L 4 120 180 -120 180 {}
L 4 -120 180 -120 -180 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=clk_p dir=in}
L 4 -140 -140 -120 -140 {}
T {clk_p} -115 -146 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=clk_n dir=in}
L 4 -140 -100 -120 -100 {}
T {clk_n} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ibias dir=in}
L 4 -140 -60 -120 -60 {}
T {ibias} -115 -66 0 0 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=up0 dir=out}
L 4 140 -140 120 -140 {}
T {up0} 115 -146 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=up90 dir=out}
L 4 140 -100 120 -100 {}
T {up90} 115 -106 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=up180 dir=out}
L 4 140 -60 120 -60 {}
T {up180} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=up270 dir=out}
L 4 140 -20 120 -20 {}
T {up270} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=down0 dir=out}
L 4 140 20 120 20 {}
T {down0} 115 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=down90 dir=out}
L 4 140 60 120 60 {}
T {down90} 115 54 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=down180 dir=out}
L 4 140 100 120 100 {}
T {down180} 115 94 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=down270 dir=out}
L 4 140 140 120 140 {}
T {down270} 115 134 0 1 0.2 0.2 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=vdd dir=inout}
L 4 -80 -200 -80 -180 {}
T {vdd} -85 -175 0 0 0.2 0.2 {}
B 5 -2.5 -202.5 2.5 -197.5 {name=vdd_drive dir=inout}
L 4 0 -200 0 -180 {}
T {vdd_drive} -5 -175 0 0 0.2 0.2 {}
B 5 77.5 -202.5 82.5 -197.5 {name=vdd_divider dir=inout}
L 4 80 -200 80 -180 {}
T {vdd_divider} 75 -175 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=vss dir=inout}
L 4 -80 200 -80 180 {}
T {vss} -85 160 0 0 0.2 0.2 {}
T {@symname} -115 -205 0 0 0.3 0.3 {}
T {@name} 115 185 0 1 0.2 0.2 {}
