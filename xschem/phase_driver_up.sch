v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {phase_driver_up: an up-conversion window from start rising to stop falling, into four switch gates of 27 um} -420 -260 0 0 0.4 0.4 {}
T {start's NMOS sits at the output and its PMOS is small, so the window's two ends set the stretch beyond a quarter period.} -420 -220 0 0 0.3 0.3 {}
T {The gate runs on vdd and the inverter on vdd_drive, so that the bench reads their currents apart.} -420 -190 0 0 0.3 0.3 {}
T {Written by xschem/phases.py, which is the source to edit.} -420 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=start}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=stop}
C {devices/opin.sym} -400 -60 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -20 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=vdd_drive}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=vss}
N 20 170 20 130 {lab=window_b}
C {devices/lab_pin.sym} 20 130 2 0 {name=l_mstart_n_d sig_type=std_logic lab=window_b}
N 20 230 20 270 {lab=stack}
C {devices/lab_pin.sym} 20 270 2 0 {name=l_mstart_n_s sig_type=std_logic lab=stack}
N -20 200 -60 200 {lab=start}
C {devices/lab_pin.sym} -60 200 0 0 {name=l_mstart_n_g sig_type=std_logic lab=start}
N 20 200 120 200 {lab=vss}
C {devices/lab_pin.sym} 120 200 2 0 {name=l_mstart_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mstart_n
l=0.13u
w=19.2u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 170 420 130 {lab=stack}
C {devices/lab_pin.sym} 420 130 2 0 {name=l_mstop_n_d sig_type=std_logic lab=stack}
N 420 230 420 270 {lab=vss}
C {devices/lab_pin.sym} 420 270 2 0 {name=l_mstop_n_s sig_type=std_logic lab=vss}
N 380 200 340 200 {lab=stop}
C {devices/lab_pin.sym} 340 200 0 0 {name=l_mstop_n_g sig_type=std_logic lab=stop}
N 420 200 520 200 {lab=vss}
C {devices/lab_pin.sym} 520 200 2 0 {name=l_mstop_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=Mstop_n
l=0.13u
w=19.2u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 230 820 270 {lab=window_b}
C {devices/lab_pin.sym} 820 270 2 0 {name=l_mstart_p_d sig_type=std_logic lab=window_b}
N 820 170 820 130 {lab=vdd}
C {devices/lab_pin.sym} 820 130 2 0 {name=l_mstart_p_s sig_type=std_logic lab=vdd}
N 780 200 740 200 {lab=start}
C {devices/lab_pin.sym} 740 200 0 0 {name=l_mstart_p_g sig_type=std_logic lab=start}
N 820 200 920 200 {lab=vdd}
C {devices/lab_pin.sym} 920 200 2 0 {name=l_mstart_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Mstart_p
l=0.13u
w=4.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 230 1220 270 {lab=window_b}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l_mstop_p_d sig_type=std_logic lab=window_b}
N 1220 170 1220 130 {lab=vdd}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l_mstop_p_s sig_type=std_logic lab=vdd}
N 1180 200 1140 200 {lab=stop}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l_mstop_p_g sig_type=std_logic lab=stop}
N 1220 200 1320 200 {lab=vdd}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l_mstop_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Mstop_p
l=0.13u
w=14u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 170 1620 130 {lab=out}
C {devices/lab_pin.sym} 1620 130 2 0 {name=l_mdrive_n_d sig_type=std_logic lab=out}
N 1620 230 1620 270 {lab=vss}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l_mdrive_n_s sig_type=std_logic lab=vss}
N 1580 200 1540 200 {lab=window_b}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l_mdrive_n_g sig_type=std_logic lab=window_b}
N 1620 200 1720 200 {lab=vss}
C {devices/lab_pin.sym} 1720 200 2 0 {name=l_mdrive_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=Mdrive_n
l=0.13u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 2020 230 2020 270 {lab=out}
C {devices/lab_pin.sym} 2020 270 2 0 {name=l_mdrive_p_d sig_type=std_logic lab=out}
N 2020 170 2020 130 {lab=vdd_drive}
C {devices/lab_pin.sym} 2020 130 2 0 {name=l_mdrive_p_s sig_type=std_logic lab=vdd_drive}
N 1980 200 1940 200 {lab=window_b}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l_mdrive_p_g sig_type=std_logic lab=window_b}
N 2020 200 2120 200 {lab=vdd_drive}
C {devices/lab_pin.sym} 2120 200 2 0 {name=l_mdrive_p_b sig_type=std_logic lab=vdd_drive}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=Mdrive_p
l=0.13u
w=46u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
