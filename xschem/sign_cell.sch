v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sign_cell: sign cell: straight switches on a0/a1, crossed on b0/b1; segment 0 ng=2, segment 1 ng=18} -420 -260 0 0 0.4 0.4 {}
T {LVS reference: drawn from the cell topology, not from the layout.} -420 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -140 0 0 {name=p1 lab=bb_p}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=bb_n}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=path_p}
C {devices/iopin.sym} -400 -20 0 0 {name=p4 lab=path_n}
C {devices/ipin.sym} -300 20 0 0 {name=p5 lab=a0}
C {devices/ipin.sym} -300 60 0 0 {name=p6 lab=a1}
C {devices/ipin.sym} -300 100 0 0 {name=p7 lab=b0}
C {devices/ipin.sym} -300 140 0 0 {name=p8 lab=b1}
C {devices/iopin.sym} -400 180 0 0 {name=p9 lab=vss}
N 100 -130 100 -170 {lab=bb_p}
C {devices/lab_pin.sym} 100 -170 2 0 {name=l_straight_p0_d sig_type=std_logic lab=bb_p}
N 100 -70 100 -30 {lab=path_p}
C {devices/lab_pin.sym} 100 -30 2 0 {name=l_straight_p0_s sig_type=std_logic lab=path_p}
N 60 -100 20 -100 {lab=a0}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l_straight_p0_g sig_type=std_logic lab=a0}
N 100 -100 200 -100 {lab=vss}
C {devices/lab_pin.sym} 200 -100 2 0 {name=l_straight_p0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -100 0 0 {name=Mstraight_p0
l=0.13u
w=10.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -130 420 -170 {lab=bb_n}
C {devices/lab_pin.sym} 420 -170 2 0 {name=l_straight_n0_d sig_type=std_logic lab=bb_n}
N 420 -70 420 -30 {lab=path_n}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l_straight_n0_s sig_type=std_logic lab=path_n}
N 380 -100 340 -100 {lab=a0}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l_straight_n0_g sig_type=std_logic lab=a0}
N 420 -100 520 -100 {lab=vss}
C {devices/lab_pin.sym} 520 -100 2 0 {name=l_straight_n0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=Mstraight_n0
l=0.13u
w=10.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 -130 740 -170 {lab=bb_p}
C {devices/lab_pin.sym} 740 -170 2 0 {name=l_straight_p1_d sig_type=std_logic lab=bb_p}
N 740 -70 740 -30 {lab=path_p}
C {devices/lab_pin.sym} 740 -30 2 0 {name=l_straight_p1_s sig_type=std_logic lab=path_p}
N 700 -100 660 -100 {lab=a1}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l_straight_p1_g sig_type=std_logic lab=a1}
N 740 -100 840 -100 {lab=vss}
C {devices/lab_pin.sym} 840 -100 2 0 {name=l_straight_p1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -100 0 0 {name=Mstraight_p1
l=0.13u
w=97.2u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 -130 1060 -170 {lab=bb_n}
C {devices/lab_pin.sym} 1060 -170 2 0 {name=l_straight_n1_d sig_type=std_logic lab=bb_n}
N 1060 -70 1060 -30 {lab=path_n}
C {devices/lab_pin.sym} 1060 -30 2 0 {name=l_straight_n1_s sig_type=std_logic lab=path_n}
N 1020 -100 980 -100 {lab=a1}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l_straight_n1_g sig_type=std_logic lab=a1}
N 1060 -100 1160 -100 {lab=vss}
C {devices/lab_pin.sym} 1160 -100 2 0 {name=l_straight_n1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -100 0 0 {name=Mstraight_n1
l=0.13u
w=97.2u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 100 130 100 90 {lab=bb_p}
C {devices/lab_pin.sym} 100 90 2 0 {name=l_crossed_p0_d sig_type=std_logic lab=bb_p}
N 100 190 100 230 {lab=path_n}
C {devices/lab_pin.sym} 100 230 2 0 {name=l_crossed_p0_s sig_type=std_logic lab=path_n}
N 60 160 20 160 {lab=b0}
C {devices/lab_pin.sym} 20 160 0 0 {name=l_crossed_p0_g sig_type=std_logic lab=b0}
N 100 160 200 160 {lab=vss}
C {devices/lab_pin.sym} 200 160 2 0 {name=l_crossed_p0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 160 0 0 {name=Mcrossed_p0
l=0.13u
w=10.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 130 420 90 {lab=bb_n}
C {devices/lab_pin.sym} 420 90 2 0 {name=l_crossed_n0_d sig_type=std_logic lab=bb_n}
N 420 190 420 230 {lab=path_p}
C {devices/lab_pin.sym} 420 230 2 0 {name=l_crossed_n0_s sig_type=std_logic lab=path_p}
N 380 160 340 160 {lab=b0}
C {devices/lab_pin.sym} 340 160 0 0 {name=l_crossed_n0_g sig_type=std_logic lab=b0}
N 420 160 520 160 {lab=vss}
C {devices/lab_pin.sym} 520 160 2 0 {name=l_crossed_n0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 160 0 0 {name=Mcrossed_n0
l=0.13u
w=10.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 130 740 90 {lab=bb_p}
C {devices/lab_pin.sym} 740 90 2 0 {name=l_crossed_p1_d sig_type=std_logic lab=bb_p}
N 740 190 740 230 {lab=path_n}
C {devices/lab_pin.sym} 740 230 2 0 {name=l_crossed_p1_s sig_type=std_logic lab=path_n}
N 700 160 660 160 {lab=b1}
C {devices/lab_pin.sym} 660 160 0 0 {name=l_crossed_p1_g sig_type=std_logic lab=b1}
N 740 160 840 160 {lab=vss}
C {devices/lab_pin.sym} 840 160 2 0 {name=l_crossed_p1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 160 0 0 {name=Mcrossed_p1
l=0.13u
w=97.2u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1060 130 1060 90 {lab=bb_n}
C {devices/lab_pin.sym} 1060 90 2 0 {name=l_crossed_n1_d sig_type=std_logic lab=bb_n}
N 1060 190 1060 230 {lab=path_p}
C {devices/lab_pin.sym} 1060 230 2 0 {name=l_crossed_n1_s sig_type=std_logic lab=path_p}
N 1020 160 980 160 {lab=b1}
C {devices/lab_pin.sym} 980 160 0 0 {name=l_crossed_n1_g sig_type=std_logic lab=b1}
N 1060 160 1160 160 {lab=vss}
C {devices/lab_pin.sym} 1160 160 2 0 {name=l_crossed_n1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=Mcrossed_n1
l=0.13u
w=97.2u
ng=18
m=1
model=sg13_lv_nmos
spiceprefix=X
}
