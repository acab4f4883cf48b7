v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {sign_cell: straight switches on a0/a1, crossed on b0/b1, each 32.4 um in ng=6 and in series with its own rppd to bb} -420 -460 0 0 0.4 0.4 {}
T {rppd unit w=5.5 um l=0.79 um, 50 Ohm at tt. Segment 0: four units in series and two in parallel, 225 Ohm. Segment 1: one unit.} -420 -420 0 0 0.3 0.3 {}
T {LVS reference: drawn from the cell topology, not from the layout.} -420 -380 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=bb_p}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=bb_n}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=path_p}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=path_n}
C {devices/ipin.sym} -300 -140 0 0 {name=p5 lab=a0}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=a1}
C {devices/ipin.sym} -300 -60 0 0 {name=p7 lab=b0}
C {devices/ipin.sym} -300 -20 0 0 {name=p8 lab=b1}
C {devices/iopin.sym} -400 20 0 0 {name=p9 lab=vss}
N 120 670 120 630 {lab=straight_p0_s}
C {devices/lab_pin.sym} 120 630 2 0 {name=l_straight_p0_d sig_type=std_logic lab=straight_p0_s}
N 120 730 120 770 {lab=path_p}
C {devices/lab_pin.sym} 120 770 2 0 {name=l_straight_p0_s sig_type=std_logic lab=path_p}
N 80 700 40 700 {lab=a0}
C {devices/lab_pin.sym} 40 700 0 0 {name=l_straight_p0_g sig_type=std_logic lab=a0}
N 120 700 220 700 {lab=vss}
C {devices/lab_pin.sym} 220 700 2 0 {name=l_straight_p0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 700 0 0 {name=Mstraight_p0
l=0.13u
w=32.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 530 120 510 {lab=straight_p0_n1}
C {devices/lab_pin.sym} 120 510 2 0 {name=l_straight_p0_1_p sig_type=std_logic lab=straight_p0_n1}
N 120 590 120 610 {lab=straight_p0_s}
C {devices/lab_pin.sym} 120 610 2 0 {name=l_straight_p0_1_m sig_type=std_logic lab=straight_p0_s}
C {sg13g2_pr/rppd.sym} 120 560 0 0 {name=Rstraight_p0_1
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 120 410 120 390 {lab=straight_p0_n2}
C {devices/lab_pin.sym} 120 390 2 0 {name=l_straight_p0_2_p sig_type=std_logic lab=straight_p0_n2}
N 120 470 120 490 {lab=straight_p0_n1}
C {devices/lab_pin.sym} 120 490 2 0 {name=l_straight_p0_2_m sig_type=std_logic lab=straight_p0_n1}
C {sg13g2_pr/rppd.sym} 120 440 0 0 {name=Rstraight_p0_2
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 120 290 120 270 {lab=straight_p0_n3}
C {devices/lab_pin.sym} 120 270 2 0 {name=l_straight_p0_3_p sig_type=std_logic lab=straight_p0_n3}
N 120 350 120 370 {lab=straight_p0_n2}
C {devices/lab_pin.sym} 120 370 2 0 {name=l_straight_p0_3_m sig_type=std_logic lab=straight_p0_n2}
C {sg13g2_pr/rppd.sym} 120 320 0 0 {name=Rstraight_p0_3
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 120 170 120 150 {lab=straight_p0_n4}
C {devices/lab_pin.sym} 120 150 2 0 {name=l_straight_p0_4_p sig_type=std_logic lab=straight_p0_n4}
N 120 230 120 250 {lab=straight_p0_n3}
C {devices/lab_pin.sym} 120 250 2 0 {name=l_straight_p0_4_m sig_type=std_logic lab=straight_p0_n3}
C {sg13g2_pr/rppd.sym} 120 200 0 0 {name=Rstraight_p0_4
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 120 50 120 30 {lab=bb_p}
C {devices/lab_pin.sym} 120 30 2 0 {name=l_straight_p0_5_p sig_type=std_logic lab=bb_p}
N 120 110 120 130 {lab=straight_p0_n4}
C {devices/lab_pin.sym} 120 130 2 0 {name=l_straight_p0_5_m sig_type=std_logic lab=straight_p0_n4}
C {sg13g2_pr/rppd.sym} 120 80 0 0 {name=Rstraight_p0_5
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 260 50 260 30 {lab=bb_p}
C {devices/lab_pin.sym} 260 30 2 0 {name=l_straight_p0_6_p sig_type=std_logic lab=bb_p}
N 260 110 260 130 {lab=straight_p0_n4}
C {devices/lab_pin.sym} 260 130 2 0 {name=l_straight_p0_6_m sig_type=std_logic lab=straight_p0_n4}
C {sg13g2_pr/rppd.sym} 260 80 0 0 {name=Rstraight_p0_6
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 670 480 630 {lab=straight_n0_s}
C {devices/lab_pin.sym} 480 630 2 0 {name=l_straight_n0_d sig_type=std_logic lab=straight_n0_s}
N 480 730 480 770 {lab=path_n}
C {devices/lab_pin.sym} 480 770 2 0 {name=l_straight_n0_s sig_type=std_logic lab=path_n}
N 440 700 400 700 {lab=a0}
C {devices/lab_pin.sym} 400 700 0 0 {name=l_straight_n0_g sig_type=std_logic lab=a0}
N 480 700 580 700 {lab=vss}
C {devices/lab_pin.sym} 580 700 2 0 {name=l_straight_n0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 700 0 0 {name=Mstraight_n0
l=0.13u
w=32.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 480 530 480 510 {lab=straight_n0_n1}
C {devices/lab_pin.sym} 480 510 2 0 {name=l_straight_n0_1_p sig_type=std_logic lab=straight_n0_n1}
N 480 590 480 610 {lab=straight_n0_s}
C {devices/lab_pin.sym} 480 610 2 0 {name=l_straight_n0_1_m sig_type=std_logic lab=straight_n0_s}
C {sg13g2_pr/rppd.sym} 480 560 0 0 {name=Rstraight_n0_1
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 410 480 390 {lab=straight_n0_n2}
C {devices/lab_pin.sym} 480 390 2 0 {name=l_straight_n0_2_p sig_type=std_logic lab=straight_n0_n2}
N 480 470 480 490 {lab=straight_n0_n1}
C {devices/lab_pin.sym} 480 490 2 0 {name=l_straight_n0_2_m sig_type=std_logic lab=straight_n0_n1}
C {sg13g2_pr/rppd.sym} 480 440 0 0 {name=Rstraight_n0_2
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 290 480 270 {lab=straight_n0_n3}
C {devices/lab_pin.sym} 480 270 2 0 {name=l_straight_n0_3_p sig_type=std_logic lab=straight_n0_n3}
N 480 350 480 370 {lab=straight_n0_n2}
C {devices/lab_pin.sym} 480 370 2 0 {name=l_straight_n0_3_m sig_type=std_logic lab=straight_n0_n2}
C {sg13g2_pr/rppd.sym} 480 320 0 0 {name=Rstraight_n0_3
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 170 480 150 {lab=straight_n0_n4}
C {devices/lab_pin.sym} 480 150 2 0 {name=l_straight_n0_4_p sig_type=std_logic lab=straight_n0_n4}
N 480 230 480 250 {lab=straight_n0_n3}
C {devices/lab_pin.sym} 480 250 2 0 {name=l_straight_n0_4_m sig_type=std_logic lab=straight_n0_n3}
C {sg13g2_pr/rppd.sym} 480 200 0 0 {name=Rstraight_n0_4
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 480 50 480 30 {lab=bb_n}
C {devices/lab_pin.sym} 480 30 2 0 {name=l_straight_n0_5_p sig_type=std_logic lab=bb_n}
N 480 110 480 130 {lab=straight_n0_n4}
C {devices/lab_pin.sym} 480 130 2 0 {name=l_straight_n0_5_m sig_type=std_logic lab=straight_n0_n4}
C {sg13g2_pr/rppd.sym} 480 80 0 0 {name=Rstraight_n0_5
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 620 50 620 30 {lab=bb_n}
C {devices/lab_pin.sym} 620 30 2 0 {name=l_straight_n0_6_p sig_type=std_logic lab=bb_n}
N 620 110 620 130 {lab=straight_n0_n4}
C {devices/lab_pin.sym} 620 130 2 0 {name=l_straight_n0_6_m sig_type=std_logic lab=straight_n0_n4}
C {sg13g2_pr/rppd.sym} 620 80 0 0 {name=Rstraight_n0_6
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 840 670 840 630 {lab=straight_p1_s}
C {devices/lab_pin.sym} 840 630 2 0 {name=l_straight_p1_d sig_type=std_logic lab=straight_p1_s}
N 840 730 840 770 {lab=path_p}
C {devices/lab_pin.sym} 840 770 2 0 {name=l_straight_p1_s sig_type=std_logic lab=path_p}
N 800 700 760 700 {lab=a1}
C {devices/lab_pin.sym} 760 700 0 0 {name=l_straight_p1_g sig_type=std_logic lab=a1}
N 840 700 940 700 {lab=vss}
C {devices/lab_pin.sym} 940 700 2 0 {name=l_straight_p1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 700 0 0 {name=Mstraight_p1
l=0.13u
w=32.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 840 530 840 510 {lab=bb_p}
C {devices/lab_pin.sym} 840 510 2 0 {name=l_straight_p1_1_p sig_type=std_logic lab=bb_p}
N 840 590 840 610 {lab=straight_p1_s}
C {devices/lab_pin.sym} 840 610 2 0 {name=l_straight_p1_1_m sig_type=std_logic lab=straight_p1_s}
C {sg13g2_pr/rppd.sym} 840 560 0 0 {name=Rstraight_p1_1
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1200 670 1200 630 {lab=straight_n1_s}
C {devices/lab_pin.sym} 1200 630 2 0 {name=l_straight_n1_d sig_type=std_logic lab=straight_n1_s}
N 1200 730 1200 770 {lab=path_n}
C {devices/lab_pin.sym} 1200 770 2 0 {name=l_straight_n1_s sig_type=std_logic lab=path_n}
N 1160 700 1120 700 {lab=a1}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l_straight_n1_g sig_type=std_logic lab=a1}
N 1200 700 1300 700 {lab=vss}
C {devices/lab_pin.sym} 1300 700 2 0 {name=l_straight_n1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 700 0 0 {name=Mstraight_n1
l=0.13u
w=32.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1200 530 1200 510 {lab=bb_n}
C {devices/lab_pin.sym} 1200 510 2 0 {name=l_straight_n1_1_p sig_type=std_logic lab=bb_n}
N 1200 590 1200 610 {lab=straight_n1_s}
C {devices/lab_pin.sym} 1200 610 2 0 {name=l_straight_n1_1_m sig_type=std_logic lab=straight_n1_s}
C {sg13g2_pr/rppd.sym} 1200 560 0 0 {name=Rstraight_n1_1
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1560 670 1560 630 {lab=crossed_p0_s}
C {devices/lab_pin.sym} 1560 630 2 0 {name=l_crossed_p0_d sig_type=std_logic lab=crossed_p0_s}
N 1560 730 1560 770 {lab=path_n}
C {devices/lab_pin.sym} 1560 770 2 0 {name=l_crossed_p0_s sig_type=std_logic lab=path_n}
N 1520 700 1480 700 {lab=b0}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l_crossed_p0_g sig_type=std_logic lab=b0}
N 1560 700 1660 700 {lab=vss}
C {devices/lab_pin.sym} 1660 700 2 0 {name=l_crossed_p0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 700 0 0 {name=Mcrossed_p0
l=0.13u
w=32.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1560 530 1560 510 {lab=crossed_p0_n1}
C {devices/lab_pin.sym} 1560 510 2 0 {name=l_crossed_p0_1_p sig_type=std_logic lab=crossed_p0_n1}
N 1560 590 1560 610 {lab=crossed_p0_s}
C {devices/lab_pin.sym} 1560 610 2 0 {name=l_crossed_p0_1_m sig_type=std_logic lab=crossed_p0_s}
C {sg13g2_pr/rppd.sym} 1560 560 0 0 {name=Rcrossed_p0_1
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1560 410 1560 390 {lab=crossed_p0_n2}
C {devices/lab_pin.sym} 1560 390 2 0 {name=l_crossed_p0_2_p sig_type=std_logic lab=crossed_p0_n2}
N 1560 470 1560 490 {lab=crossed_p0_n1}
C {devices/lab_pin.sym} 1560 490 2 0 {name=l_crossed_p0_2_m sig_type=std_logic lab=crossed_p0_n1}
C {sg13g2_pr/rppd.sym} 1560 440 0 0 {name=Rcrossed_p0_2
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1560 290 1560 270 {lab=crossed_p0_n3}
C {devices/lab_pin.sym} 1560 270 2 0 {name=l_crossed_p0_3_p sig_type=std_logic lab=crossed_p0_n3}
N 1560 350 1560 370 {lab=crossed_p0_n2}
C {devices/lab_pin.sym} 1560 370 2 0 {name=l_crossed_p0_3_m sig_type=std_logic lab=crossed_p0_n2}
C {sg13g2_pr/rppd.sym} 1560 320 0 0 {name=Rcrossed_p0_3
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1560 170 1560 150 {lab=crossed_p0_n4}
C {devices/lab_pin.sym} 1560 150 2 0 {name=l_crossed_p0_4_p sig_type=std_logic lab=crossed_p0_n4}
N 1560 230 1560 250 {lab=crossed_p0_n3}
C {devices/lab_pin.sym} 1560 250 2 0 {name=l_crossed_p0_4_m sig_type=std_logic lab=crossed_p0_n3}
C {sg13g2_pr/rppd.sym} 1560 200 0 0 {name=Rcrossed_p0_4
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1560 50 1560 30 {lab=bb_p}
C {devices/lab_pin.sym} 1560 30 2 0 {name=l_crossed_p0_5_p sig_type=std_logic lab=bb_p}
N 1560 110 1560 130 {lab=crossed_p0_n4}
C {devices/lab_pin.sym} 1560 130 2 0 {name=l_crossed_p0_5_m sig_type=std_logic lab=crossed_p0_n4}
C {sg13g2_pr/rppd.sym} 1560 80 0 0 {name=Rcrossed_p0_5
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1700 50 1700 30 {lab=bb_p}
C {devices/lab_pin.sym} 1700 30 2 0 {name=l_crossed_p0_6_p sig_type=std_logic lab=bb_p}
N 1700 110 1700 130 {lab=crossed_p0_n4}
C {devices/lab_pin.sym} 1700 130 2 0 {name=l_crossed_p0_6_m sig_type=std_logic lab=crossed_p0_n4}
C {sg13g2_pr/rppd.sym} 1700 80 0 0 {name=Rcrossed_p0_6
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1920 670 1920 630 {lab=crossed_n0_s}
C {devices/lab_pin.sym} 1920 630 2 0 {name=l_crossed_n0_d sig_type=std_logic lab=crossed_n0_s}
N 1920 730 1920 770 {lab=path_p}
C {devices/lab_pin.sym} 1920 770 2 0 {name=l_crossed_n0_s sig_type=std_logic lab=path_p}
N 1880 700 1840 700 {lab=b0}
C {devices/lab_pin.sym} 1840 700 0 0 {name=l_crossed_n0_g sig_type=std_logic lab=b0}
N 1920 700 2020 700 {lab=vss}
C {devices/lab_pin.sym} 2020 700 2 0 {name=l_crossed_n0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 700 0 0 {name=Mcrossed_n0
l=0.13u
w=32.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1920 530 1920 510 {lab=crossed_n0_n1}
C {devices/lab_pin.sym} 1920 510 2 0 {name=l_crossed_n0_1_p sig_type=std_logic lab=crossed_n0_n1}
N 1920 590 1920 610 {lab=crossed_n0_s}
C {devices/lab_pin.sym} 1920 610 2 0 {name=l_crossed_n0_1_m sig_type=std_logic lab=crossed_n0_s}
C {sg13g2_pr/rppd.sym} 1920 560 0 0 {name=Rcrossed_n0_1
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1920 410 1920 390 {lab=crossed_n0_n2}
C {devices/lab_pin.sym} 1920 390 2 0 {name=l_crossed_n0_2_p sig_type=std_logic lab=crossed_n0_n2}
N 1920 470 1920 490 {lab=crossed_n0_n1}
C {devices/lab_pin.sym} 1920 490 2 0 {name=l_crossed_n0_2_m sig_type=std_logic lab=crossed_n0_n1}
C {sg13g2_pr/rppd.sym} 1920 440 0 0 {name=Rcrossed_n0_2
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1920 290 1920 270 {lab=crossed_n0_n3}
C {devices/lab_pin.sym} 1920 270 2 0 {name=l_crossed_n0_3_p sig_type=std_logic lab=crossed_n0_n3}
N 1920 350 1920 370 {lab=crossed_n0_n2}
C {devices/lab_pin.sym} 1920 370 2 0 {name=l_crossed_n0_3_m sig_type=std_logic lab=crossed_n0_n2}
C {sg13g2_pr/rppd.sym} 1920 320 0 0 {name=Rcrossed_n0_3
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1920 170 1920 150 {lab=crossed_n0_n4}
C {devices/lab_pin.sym} 1920 150 2 0 {name=l_crossed_n0_4_p sig_type=std_logic lab=crossed_n0_n4}
N 1920 230 1920 250 {lab=crossed_n0_n3}
C {devices/lab_pin.sym} 1920 250 2 0 {name=l_crossed_n0_4_m sig_type=std_logic lab=crossed_n0_n3}
C {sg13g2_pr/rppd.sym} 1920 200 0 0 {name=Rcrossed_n0_4
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1920 50 1920 30 {lab=bb_n}
C {devices/lab_pin.sym} 1920 30 2 0 {name=l_crossed_n0_5_p sig_type=std_logic lab=bb_n}
N 1920 110 1920 130 {lab=crossed_n0_n4}
C {devices/lab_pin.sym} 1920 130 2 0 {name=l_crossed_n0_5_m sig_type=std_logic lab=crossed_n0_n4}
C {sg13g2_pr/rppd.sym} 1920 80 0 0 {name=Rcrossed_n0_5
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2060 50 2060 30 {lab=bb_n}
C {devices/lab_pin.sym} 2060 30 2 0 {name=l_crossed_n0_6_p sig_type=std_logic lab=bb_n}
N 2060 110 2060 130 {lab=crossed_n0_n4}
C {devices/lab_pin.sym} 2060 130 2 0 {name=l_crossed_n0_6_m sig_type=std_logic lab=crossed_n0_n4}
C {sg13g2_pr/rppd.sym} 2060 80 0 0 {name=Rcrossed_n0_6
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2280 670 2280 630 {lab=crossed_p1_s}
C {devices/lab_pin.sym} 2280 630 2 0 {name=l_crossed_p1_d sig_type=std_logic lab=crossed_p1_s}
N 2280 730 2280 770 {lab=path_n}
C {devices/lab_pin.sym} 2280 770 2 0 {name=l_crossed_p1_s sig_type=std_logic lab=path_n}
N 2240 700 2200 700 {lab=b1}
C {devices/lab_pin.sym} 2200 700 0 0 {name=l_crossed_p1_g sig_type=std_logic lab=b1}
N 2280 700 2380 700 {lab=vss}
C {devices/lab_pin.sym} 2380 700 2 0 {name=l_crossed_p1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 700 0 0 {name=Mcrossed_p1
l=0.13u
w=32.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2280 530 2280 510 {lab=bb_p}
C {devices/lab_pin.sym} 2280 510 2 0 {name=l_crossed_p1_1_p sig_type=std_logic lab=bb_p}
N 2280 590 2280 610 {lab=crossed_p1_s}
C {devices/lab_pin.sym} 2280 610 2 0 {name=l_crossed_p1_1_m sig_type=std_logic lab=crossed_p1_s}
C {sg13g2_pr/rppd.sym} 2280 560 0 0 {name=Rcrossed_p1_1
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 2640 670 2640 630 {lab=crossed_n1_s}
C {devices/lab_pin.sym} 2640 630 2 0 {name=l_crossed_n1_d sig_type=std_logic lab=crossed_n1_s}
N 2640 730 2640 770 {lab=path_p}
C {devices/lab_pin.sym} 2640 770 2 0 {name=l_crossed_n1_s sig_type=std_logic lab=path_p}
N 2600 700 2560 700 {lab=b1}
C {devices/lab_pin.sym} 2560 700 0 0 {name=l_crossed_n1_g sig_type=std_logic lab=b1}
N 2640 700 2740 700 {lab=vss}
C {devices/lab_pin.sym} 2740 700 2 0 {name=l_crossed_n1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 700 0 0 {name=Mcrossed_n1
l=0.13u
w=32.4u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2640 530 2640 510 {lab=bb_n}
C {devices/lab_pin.sym} 2640 510 2 0 {name=l_crossed_n1_1_p sig_type=std_logic lab=bb_n}
N 2640 590 2640 610 {lab=crossed_n1_s}
C {devices/lab_pin.sym} 2640 610 2 0 {name=l_crossed_n1_1_m sig_type=std_logic lab=crossed_n1_s}
C {sg13g2_pr/rppd.sym} 2640 560 0 0 {name=Rcrossed_n1_1
w=5.5e-6
l=0.79e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
