v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {phase_buffer: one phase signal from a converter output, and the same signal inverted} -420 -260 0 0 0.4 0.4 {}
T {in is the converter's opposite output, so phase rises where the converter's own output would, with the drive that the gates need.} -420 -220 0 0 0.3 0.3 {}
T {Written by xschem/phases.py, which is the source to edit.} -420 -190 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -100 0 0 {name=p2 lab=phase}
C {devices/opin.sym} -400 -60 0 0 {name=p3 lab=inverse}
C {devices/iopin.sym} -400 -20 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=vss}
N 20 170 20 130 {lab=phase}
C {devices/lab_pin.sym} 20 130 2 0 {name=l_mphase_n_d sig_type=std_logic lab=phase}
N 20 230 20 270 {lab=vss}
C {devices/lab_pin.sym} 20 270 2 0 {name=l_mphase_n_s sig_type=std_logic lab=vss}
N -20 200 -60 200 {lab=in}
C {devices/lab_pin.sym} -60 200 0 0 {name=l_mphase_n_g sig_type=std_logic lab=in}
N 20 200 120 200 {lab=vss}
C {devices/lab_pin.sym} 120 200 2 0 {name=l_mphase_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mphase_n
l=0.13u
w=15u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 230 420 270 {lab=phase}
C {devices/lab_pin.sym} 420 270 2 0 {name=l_mphase_p_d sig_type=std_logic lab=phase}
N 420 170 420 130 {lab=vdd}
C {devices/lab_pin.sym} 420 130 2 0 {name=l_mphase_p_s sig_type=std_logic lab=vdd}
N 380 200 340 200 {lab=in}
C {devices/lab_pin.sym} 340 200 0 0 {name=l_mphase_p_g sig_type=std_logic lab=in}
N 420 200 520 200 {lab=vdd}
C {devices/lab_pin.sym} 520 200 2 0 {name=l_mphase_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mphase_p
l=0.13u
w=30u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 170 820 130 {lab=inverse}
C {devices/lab_pin.sym} 820 130 2 0 {name=l_minverse_n_d sig_type=std_logic lab=inverse}
N 820 230 820 270 {lab=vss}
C {devices/lab_pin.sym} 820 270 2 0 {name=l_minverse_n_s sig_type=std_logic lab=vss}
N 780 200 740 200 {lab=phase}
C {devices/lab_pin.sym} 740 200 0 0 {name=l_minverse_n_g sig_type=std_logic lab=phase}
N 820 200 920 200 {lab=vss}
C {devices/lab_pin.sym} 920 200 2 0 {name=l_minverse_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=Minverse_n
l=0.13u
w=22u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 230 1220 270 {lab=inverse}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l_minverse_p_d sig_type=std_logic lab=inverse}
N 1220 170 1220 130 {lab=vdd}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l_minverse_p_s sig_type=std_logic lab=vdd}
N 1180 200 1140 200 {lab=phase}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l_minverse_p_g sig_type=std_logic lab=phase}
N 1220 200 1320 200 {lab=vdd}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l_minverse_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Minverse_p
l=0.13u
w=36u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
}
