v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {down_quad: switch_quad at the down-conversion width, 14 um in 3 fingers: straight pair on lo_p, crossed pair on lo_n} -420 -260 0 0 0.4 0.4 {}
T {LVS reference: drawn from the cell topology, not from the layout.} -420 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -140 0 0 {name=p1 lab=a_p}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=a_n}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=b_p}
C {devices/iopin.sym} -400 -20 0 0 {name=p4 lab=b_n}
C {devices/ipin.sym} -300 20 0 0 {name=p5 lab=lo_p}
C {devices/ipin.sym} -300 60 0 0 {name=p6 lab=lo_n}
C {devices/iopin.sym} -400 100 0 0 {name=p7 lab=vss}
N 100 -130 100 -170 {lab=a_p}
C {devices/lab_pin.sym} 100 -170 2 0 {name=l_straight_p_d sig_type=std_logic lab=a_p}
N 100 -70 100 -30 {lab=b_p}
C {devices/lab_pin.sym} 100 -30 2 0 {name=l_straight_p_s sig_type=std_logic lab=b_p}
N 60 -100 20 -100 {lab=lo_p}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l_straight_p_g sig_type=std_logic lab=lo_p}
N 100 -100 200 -100 {lab=vss}
C {devices/lab_pin.sym} 200 -100 2 0 {name=l_straight_p_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -100 0 0 {name=Mstraight_p
l=0.13u
w=14u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -130 420 -170 {lab=a_n}
C {devices/lab_pin.sym} 420 -170 2 0 {name=l_straight_n_d sig_type=std_logic lab=a_n}
N 420 -70 420 -30 {lab=b_n}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l_straight_n_s sig_type=std_logic lab=b_n}
N 380 -100 340 -100 {lab=lo_p}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l_straight_n_g sig_type=std_logic lab=lo_p}
N 420 -100 520 -100 {lab=vss}
C {devices/lab_pin.sym} 520 -100 2 0 {name=l_straight_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=Mstraight_n
l=0.13u
w=14u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 -130 740 -170 {lab=a_p}
C {devices/lab_pin.sym} 740 -170 2 0 {name=l_crossed_p_d sig_type=std_logic lab=a_p}
N 740 -70 740 -30 {lab=b_n}
C {devices/lab_pin.sym} 740 -30 2 0 {name=l_crossed_p_s sig_type=std_logic lab=b_n}
N 700 -100 660 -100 {lab=lo_n}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l_crossed_p_g sig_type=std_logic lab=lo_n}
N 740 -100 840 -100 {lab=vss}
C {devices/lab_pin.sym} 840 -100 2 0 {name=l_crossed_p_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -100 0 0 {name=Mcrossed_p
l=0.13u
w=14u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 -130 1060 -170 {lab=a_n}
C {devices/lab_pin.sym} 1060 -170 2 0 {name=l_crossed_n_d sig_type=std_logic lab=a_n}
N 1060 -70 1060 -30 {lab=b_p}
C {devices/lab_pin.sym} 1060 -30 2 0 {name=l_crossed_n_s sig_type=std_logic lab=b_p}
N 1020 -100 980 -100 {lab=lo_n}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l_crossed_n_g sig_type=std_logic lab=lo_n}
N 1060 -100 1160 -100 {lab=vss}
C {devices/lab_pin.sym} 1160 -100 2 0 {name=l_crossed_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=Mcrossed_n
l=0.13u
w=14u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
