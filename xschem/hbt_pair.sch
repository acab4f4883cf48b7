v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {hbt_pair: common-centroid pair of 4 + 4 npn13G2 units, 50 uA a unit at the 400 uA tail} -420 -260 0 0 0.4 0.4 {}
T {Every dummy unit of the layout's ring has C, B, E and S on vss.} -420 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -140 0 0 {name=p1 lab=collector_p}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=collector_n}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=base_p}
C {devices/iopin.sym} -400 -20 0 0 {name=p4 lab=base_n}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=emitter}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qa[3:0]
model=npn13G2
spiceprefix=X
Nx=1
}
N 20 -30 20 -70 {lab=collector_p}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l_a_c sig_type=std_logic lab=collector_p}
N -20 0 -60 0 {lab=base_p}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_a_b sig_type=std_logic lab=base_p}
N 20 30 20 70 {lab=emitter}
C {devices/lab_pin.sym} 20 70 2 0 {name=l_a_e sig_type=std_logic lab=emitter}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_a_s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=Qb[3:0]
model=npn13G2
spiceprefix=X
Nx=1
}
N 260 -30 260 -70 {lab=collector_n}
C {devices/lab_pin.sym} 260 -70 2 0 {name=l_b_c sig_type=std_logic lab=collector_n}
N 220 0 180 0 {lab=base_n}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_b_b sig_type=std_logic lab=base_n}
N 260 30 260 70 {lab=emitter}
C {devices/lab_pin.sym} 260 70 2 0 {name=l_b_e sig_type=std_logic lab=emitter}
N 260 0 300 0 {lab=vss}
C {devices/lab_pin.sym} 300 0 2 0 {name=l_b_s sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Qdummy[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
N 500 -30 500 -70 {lab=vss}
C {devices/lab_pin.sym} 500 -70 2 0 {name=l_dummy_c sig_type=std_logic lab=vss}
N 460 0 420 0 {lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l_dummy_b sig_type=std_logic lab=vss}
N 500 30 500 70 {lab=vss}
C {devices/lab_pin.sym} 500 70 2 0 {name=l_dummy_e sig_type=std_logic lab=vss}
N 500 0 540 0 {lab=vss}
C {devices/lab_pin.sym} 540 0 2 0 {name=l_dummy_s sig_type=std_logic lab=vss}
