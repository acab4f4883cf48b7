v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {nmos_mirror: 1:4 current mirror, units of 12 um / 4 um in 2 fingers} -420 -260 0 0 0.4 0.4 {}
T {Dummy gates are poly on field in the layout, so they have no device here.} -420 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -140 0 0 {name=p1 lab=ref}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -70 {lab=ref}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l_ref_d sig_type=std_logic lab=ref}
N -20 0 -60 0 {lab=ref}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_ref_g sig_type=std_logic lab=ref}
N 20 30 20 70 {lab=vss}
C {devices/lab_pin.sym} 20 70 2 0 {name=l_ref_s sig_type=std_logic lab=vss}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} 60 0 2 0 {name=l_ref_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=Mout0
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 260 -30 260 -70 {lab=out}
C {devices/lab_pin.sym} 260 -70 2 0 {name=l_out0_d sig_type=std_logic lab=out}
N 220 0 180 0 {lab=ref}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_out0_g sig_type=std_logic lab=ref}
N 260 30 260 70 {lab=vss}
C {devices/lab_pin.sym} 260 70 2 0 {name=l_out0_s sig_type=std_logic lab=vss}
N 260 0 300 0 {lab=vss}
C {devices/lab_pin.sym} 300 0 2 0 {name=l_out0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=Mout1
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 500 -30 500 -70 {lab=out}
C {devices/lab_pin.sym} 500 -70 2 0 {name=l_out1_d sig_type=std_logic lab=out}
N 460 0 420 0 {lab=ref}
C {devices/lab_pin.sym} 420 0 0 0 {name=l_out1_g sig_type=std_logic lab=ref}
N 500 30 500 70 {lab=vss}
C {devices/lab_pin.sym} 500 70 2 0 {name=l_out1_s sig_type=std_logic lab=vss}
N 500 0 540 0 {lab=vss}
C {devices/lab_pin.sym} 540 0 2 0 {name=l_out1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=Mout2
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 740 -30 740 -70 {lab=out}
C {devices/lab_pin.sym} 740 -70 2 0 {name=l_out2_d sig_type=std_logic lab=out}
N 700 0 660 0 {lab=ref}
C {devices/lab_pin.sym} 660 0 0 0 {name=l_out2_g sig_type=std_logic lab=ref}
N 740 30 740 70 {lab=vss}
C {devices/lab_pin.sym} 740 70 2 0 {name=l_out2_s sig_type=std_logic lab=vss}
N 740 0 780 0 {lab=vss}
C {devices/lab_pin.sym} 780 0 2 0 {name=l_out2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=Mout3
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 980 -30 980 -70 {lab=out}
C {devices/lab_pin.sym} 980 -70 2 0 {name=l_out3_d sig_type=std_logic lab=out}
N 940 0 900 0 {lab=ref}
C {devices/lab_pin.sym} 900 0 0 0 {name=l_out3_g sig_type=std_logic lab=ref}
N 980 30 980 70 {lab=vss}
C {devices/lab_pin.sym} 980 70 2 0 {name=l_out3_s sig_type=std_logic lab=vss}
N 980 0 1020 0 {lab=vss}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l_out3_b sig_type=std_logic lab=vss}
