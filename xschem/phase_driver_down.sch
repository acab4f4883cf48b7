v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {phase_driver_down: on while the up-conversion phase of its angle is the only one on,} -420 -260 0 0 0.4 0.4 {}
T {into two down-conversion switch gates of 14 um. before_b, after_b and opposite_b are the other three up-conversion} -420 -220 0 0 0.3 0.3 {}
T {phases inverted, one stage ahead of their gates, so the gap between down-conversion phases is the overlap of the up-conversion ones.} -420 -190 0 0 0.3 0.3 {}
T {The gate runs on vdd and the last inverter on vdd_drive, so that the bench reads their currents apart.} -420 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=before_b}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=after_b}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=opposite_b}
C {devices/opin.sym} -400 -20 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=vdd_drive}
C {devices/iopin.sym} -400 100 0 0 {name=p7 lab=vss}
N 20 -170 20 -130 {lab=window_b}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l_mgate_pa_d sig_type=std_logic lab=window_b}
N 20 -230 20 -270 {lab=vdd}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l_mgate_pa_s sig_type=std_logic lab=vdd}
N -20 -200 -60 -200 {lab=before_b}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l_mgate_pa_g sig_type=std_logic lab=before_b}
N 20 -200 120 -200 {lab=vdd}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l_mgate_pa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mgate_pa
l=0.13u
w=14u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 280 -170 280 -130 {lab=window_b}
C {devices/lab_pin.sym} 280 -130 2 0 {name=l_mgate_pb_d sig_type=std_logic lab=window_b}
N 280 -230 280 -270 {lab=vdd}
C {devices/lab_pin.sym} 280 -270 2 0 {name=l_mgate_pb_s sig_type=std_logic lab=vdd}
N 240 -200 200 -200 {lab=after_b}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l_mgate_pb_g sig_type=std_logic lab=after_b}
N 280 -200 380 -200 {lab=vdd}
C {devices/lab_pin.sym} 380 -200 2 0 {name=l_mgate_pb_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -200 0 0 {name=Mgate_pb
l=0.13u
w=14u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 540 -170 540 -130 {lab=window_b}
C {devices/lab_pin.sym} 540 -130 2 0 {name=l_mgate_pc_d sig_type=std_logic lab=window_b}
N 540 -230 540 -270 {lab=vdd}
C {devices/lab_pin.sym} 540 -270 2 0 {name=l_mgate_pc_s sig_type=std_logic lab=vdd}
N 500 -200 460 -200 {lab=opposite_b}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l_mgate_pc_g sig_type=std_logic lab=opposite_b}
N 540 -200 640 -200 {lab=vdd}
C {devices/lab_pin.sym} 640 -200 2 0 {name=l_mgate_pc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -200 0 0 {name=Mgate_pc
l=0.13u
w=14u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -70 {lab=window_b}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l_mgate_na_d sig_type=std_logic lab=window_b}
N 20 30 20 70 {lab=gate_upper}
C {devices/lab_pin.sym} 20 70 2 0 {name=l_mgate_na_s sig_type=std_logic lab=gate_upper}
N -20 0 -60 0 {lab=before_b}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_mgate_na_g sig_type=std_logic lab=before_b}
N 20 0 120 0 {lab=vss}
C {devices/lab_pin.sym} 120 0 2 0 {name=l_mgate_na_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mgate_na
l=0.13u
w=14u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 20 130 {lab=gate_upper}
C {devices/lab_pin.sym} 20 130 2 0 {name=l_mgate_nb_d sig_type=std_logic lab=gate_upper}
N 20 230 20 270 {lab=gate_lower}
C {devices/lab_pin.sym} 20 270 2 0 {name=l_mgate_nb_s sig_type=std_logic lab=gate_lower}
N -20 200 -60 200 {lab=after_b}
C {devices/lab_pin.sym} -60 200 0 0 {name=l_mgate_nb_g sig_type=std_logic lab=after_b}
N 20 200 120 200 {lab=vss}
C {devices/lab_pin.sym} 120 200 2 0 {name=l_mgate_nb_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mgate_nb
l=0.13u
w=14u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 370 20 330 {lab=gate_lower}
C {devices/lab_pin.sym} 20 330 2 0 {name=l_mgate_nc_d sig_type=std_logic lab=gate_lower}
N 20 430 20 470 {lab=vss}
C {devices/lab_pin.sym} 20 470 2 0 {name=l_mgate_nc_s sig_type=std_logic lab=vss}
N -20 400 -60 400 {lab=opposite_b}
C {devices/lab_pin.sym} -60 400 0 0 {name=l_mgate_nc_g sig_type=std_logic lab=opposite_b}
N 20 400 120 400 {lab=vss}
C {devices/lab_pin.sym} 120 400 2 0 {name=l_mgate_nc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mgate_nc
l=0.13u
w=14u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1020 -170 1020 -130 {lab=out}
C {devices/lab_pin.sym} 1020 -130 2 0 {name=l_mdrive_p_d sig_type=std_logic lab=out}
N 1020 -230 1020 -270 {lab=vdd_drive}
C {devices/lab_pin.sym} 1020 -270 2 0 {name=l_mdrive_p_s sig_type=std_logic lab=vdd_drive}
N 980 -200 940 -200 {lab=window_b}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l_mdrive_p_g sig_type=std_logic lab=window_b}
N 1020 -200 1120 -200 {lab=vdd_drive}
C {devices/lab_pin.sym} 1120 -200 2 0 {name=l_mdrive_p_b sig_type=std_logic lab=vdd_drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Mdrive_p
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1020 -30 1020 -70 {lab=out}
C {devices/lab_pin.sym} 1020 -70 2 0 {name=l_mdrive_n_d sig_type=std_logic lab=out}
N 1020 30 1020 70 {lab=vss}
C {devices/lab_pin.sym} 1020 70 2 0 {name=l_mdrive_n_s sig_type=std_logic lab=vss}
N 980 0 940 0 {lab=window_b}
C {devices/lab_pin.sym} 940 0 0 0 {name=l_mdrive_n_g sig_type=std_logic lab=window_b}
N 1020 0 1120 0 {lab=vss}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l_mdrive_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=Mdrive_n
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
