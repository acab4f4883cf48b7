v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {phase_driver_up: a window from start rising to stop falling, into four up-conversion switch gates of 27 um} -420 -260 0 0 0.4 0.4 {}
T {The gate runs on vdd and the inverters on vdd_drive, so that the bench reads their currents apart.} -420 -220 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=start}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=stop}
C {devices/opin.sym} -400 -60 0 0 {name=p3 lab=out}
C {devices/opin.sym} -400 -20 0 0 {name=p4 lab=inverse}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=vdd_drive}
C {devices/iopin.sym} -400 100 0 0 {name=p7 lab=vss}
N 20 -170 20 -130 {lab=window_b}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l_mgate_pa_d sig_type=std_logic lab=window_b}
N 20 -230 20 -270 {lab=vdd}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l_mgate_pa_s sig_type=std_logic lab=vdd}
N -20 -200 -60 -200 {lab=start}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l_mgate_pa_g sig_type=std_logic lab=start}
N 20 -200 120 -200 {lab=vdd}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l_mgate_pa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mgate_pa
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 -170 280 -130 {lab=window_b}
C {devices/lab_pin.sym} 280 -130 2 0 {name=l_mgate_pb_d sig_type=std_logic lab=window_b}
N 280 -230 280 -270 {lab=vdd}
C {devices/lab_pin.sym} 280 -270 2 0 {name=l_mgate_pb_s sig_type=std_logic lab=vdd}
N 240 -200 200 -200 {lab=stop}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l_mgate_pb_g sig_type=std_logic lab=stop}
N 280 -200 380 -200 {lab=vdd}
C {devices/lab_pin.sym} 380 -200 2 0 {name=l_mgate_pb_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=Mgate_pb
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -70 {lab=window_b}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l_mgate_na_d sig_type=std_logic lab=window_b}
N 20 30 20 70 {lab=gate_stack}
C {devices/lab_pin.sym} 20 70 2 0 {name=l_mgate_na_s sig_type=std_logic lab=gate_stack}
N -20 0 -60 0 {lab=start}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_mgate_na_g sig_type=std_logic lab=start}
N 20 0 120 0 {lab=vss}
C {devices/lab_pin.sym} 120 0 2 0 {name=l_mgate_na_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mgate_na
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 130 {lab=gate_stack}
C {devices/lab_pin.sym} 20 130 2 0 {name=l_mgate_nb_d sig_type=std_logic lab=gate_stack}
N 20 230 20 270 {lab=vss}
C {devices/lab_pin.sym} 20 270 2 0 {name=l_mgate_nb_s sig_type=std_logic lab=vss}
N -20 200 -60 200 {lab=stop}
C {devices/lab_pin.sym} -60 200 0 0 {name=l_mgate_nb_g sig_type=std_logic lab=stop}
N 20 200 120 200 {lab=vss}
C {devices/lab_pin.sym} 120 200 2 0 {name=l_mgate_nb_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mgate_nb
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 -170 820 -130 {lab=window}
C {devices/lab_pin.sym} 820 -130 2 0 {name=l_mdrive0_p_d sig_type=std_logic lab=window}
N 820 -230 820 -270 {lab=vdd_drive}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l_mdrive0_p_s sig_type=std_logic lab=vdd_drive}
N 780 -200 740 -200 {lab=window_b}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l_mdrive0_p_g sig_type=std_logic lab=window_b}
N 820 -200 920 -200 {lab=vdd_drive}
C {devices/lab_pin.sym} 920 -200 2 0 {name=l_mdrive0_p_b sig_type=std_logic lab=vdd_drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Mdrive0_p
l=0.13u
w=12u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 -30 820 -70 {lab=window}
C {devices/lab_pin.sym} 820 -70 2 0 {name=l_mdrive0_n_d sig_type=std_logic lab=window}
N 820 30 820 70 {lab=vss}
C {devices/lab_pin.sym} 820 70 2 0 {name=l_mdrive0_n_s sig_type=std_logic lab=vss}
N 780 0 740 0 {lab=window_b}
C {devices/lab_pin.sym} 740 0 0 0 {name=l_mdrive0_n_g sig_type=std_logic lab=window_b}
N 820 0 920 0 {lab=vss}
C {devices/lab_pin.sym} 920 0 2 0 {name=l_mdrive0_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Mdrive0_n
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -170 1220 -130 {lab=inverse}
C {devices/lab_pin.sym} 1220 -130 2 0 {name=l_mdrive1_p_d sig_type=std_logic lab=inverse}
N 1220 -230 1220 -270 {lab=vdd_drive}
C {devices/lab_pin.sym} 1220 -270 2 0 {name=l_mdrive1_p_s sig_type=std_logic lab=vdd_drive}
N 1180 -200 1140 -200 {lab=window}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l_mdrive1_p_g sig_type=std_logic lab=window}
N 1220 -200 1320 -200 {lab=vdd_drive}
C {devices/lab_pin.sym} 1320 -200 2 0 {name=l_mdrive1_p_b sig_type=std_logic lab=vdd_drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=Mdrive1_p
l=0.13u
w=36u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -30 1220 -70 {lab=inverse}
C {devices/lab_pin.sym} 1220 -70 2 0 {name=l_mdrive1_n_d sig_type=std_logic lab=inverse}
N 1220 30 1220 70 {lab=vss}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l_mdrive1_n_s sig_type=std_logic lab=vss}
N 1180 0 1140 0 {lab=window}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l_mdrive1_n_g sig_type=std_logic lab=window}
N 1220 0 1320 0 {lab=vss}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l_mdrive1_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mdrive1_n
l=0.13u
w=18u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 -170 1620 -130 {lab=out}
C {devices/lab_pin.sym} 1620 -130 2 0 {name=l_mdrive2_p_d sig_type=std_logic lab=out}
N 1620 -230 1620 -270 {lab=vdd_drive}
C {devices/lab_pin.sym} 1620 -270 2 0 {name=l_mdrive2_p_s sig_type=std_logic lab=vdd_drive}
N 1580 -200 1540 -200 {lab=inverse}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l_mdrive2_p_g sig_type=std_logic lab=inverse}
N 1620 -200 1720 -200 {lab=vdd_drive}
C {devices/lab_pin.sym} 1720 -200 2 0 {name=l_mdrive2_p_b sig_type=std_logic lab=vdd_drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=Mdrive2_p
l=0.13u
w=48u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 -30 1620 -70 {lab=out}
C {devices/lab_pin.sym} 1620 -70 2 0 {name=l_mdrive2_n_d sig_type=std_logic lab=out}
N 1620 30 1620 70 {lab=vss}
C {devices/lab_pin.sym} 1620 70 2 0 {name=l_mdrive2_n_s sig_type=std_logic lab=vss}
N 1580 0 1540 0 {lab=inverse}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_mdrive2_n_g sig_type=std_logic lab=inverse}
N 1620 0 1720 0 {lab=vss}
C {devices/lab_pin.sym} 1720 0 2 0 {name=l_mdrive2_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mdrive2_n
l=0.13u
w=24u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
