v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {level_converter: CML to CMOS, out rises when in_p passes in_n} -420 -260 0 0 0.4 0.4 {}
T {The tail is two units of the nmos_mirror's 12 um / 4 um device on nbias, 100 uA from the 50 uA reference.} -420 -220 0 0 0.3 0.3 {}
T {Only the rising edge of out times a window, so the converter's duty cycle does not reach the switches.} -420 -190 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -400 -20 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=vss}
N 20 270 20 230 {lab=tail}
C {devices/lab_pin.sym} 20 230 2 0 {name=l_mtail0_d sig_type=std_logic lab=tail}
N 20 330 20 370 {lab=vss}
C {devices/lab_pin.sym} 20 370 2 0 {name=l_mtail0_s sig_type=std_logic lab=vss}
N -20 300 -60 300 {lab=nbias}
C {devices/lab_pin.sym} -60 300 0 0 {name=l_mtail0_g sig_type=std_logic lab=nbias}
N 20 300 120 300 {lab=vss}
C {devices/lab_pin.sym} 120 300 2 0 {name=l_mtail0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mtail0
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 270 420 230 {lab=tail}
C {devices/lab_pin.sym} 420 230 2 0 {name=l_mtail1_d sig_type=std_logic lab=tail}
N 420 330 420 370 {lab=vss}
C {devices/lab_pin.sym} 420 370 2 0 {name=l_mtail1_s sig_type=std_logic lab=vss}
N 380 300 340 300 {lab=nbias}
C {devices/lab_pin.sym} 340 300 0 0 {name=l_mtail1_g sig_type=std_logic lab=nbias}
N 420 300 520 300 {lab=vss}
C {devices/lab_pin.sym} 520 300 2 0 {name=l_mtail1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mtail1
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 270 820 230 {lab=tail}
C {devices/lab_pin.sym} 820 230 2 0 {name=l_mtail2_d sig_type=std_logic lab=tail}
N 820 330 820 370 {lab=vss}
C {devices/lab_pin.sym} 820 370 2 0 {name=l_mtail2_s sig_type=std_logic lab=vss}
N 780 300 740 300 {lab=nbias}
C {devices/lab_pin.sym} 740 300 0 0 {name=l_mtail2_g sig_type=std_logic lab=nbias}
N 820 300 920 300 {lab=vss}
C {devices/lab_pin.sym} 920 300 2 0 {name=l_mtail2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=Mtail2
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 270 1220 230 {lab=tail}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l_mtail3_d sig_type=std_logic lab=tail}
N 1220 330 1220 370 {lab=vss}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l_mtail3_s sig_type=std_logic lab=vss}
N 1180 300 1140 300 {lab=nbias}
C {devices/lab_pin.sym} 1140 300 0 0 {name=l_mtail3_g sig_type=std_logic lab=nbias}
N 1220 300 1320 300 {lab=vss}
C {devices/lab_pin.sym} 1320 300 2 0 {name=l_mtail3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=Mtail3
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 -70 {lab=mirror}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l_mplus_d sig_type=std_logic lab=mirror}
N 20 30 20 70 {lab=tail}
C {devices/lab_pin.sym} 20 70 2 0 {name=l_mplus_s sig_type=std_logic lab=tail}
N -20 0 -60 0 {lab=in_p}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_mplus_g sig_type=std_logic lab=in_p}
N 20 0 120 0 {lab=vss}
C {devices/lab_pin.sym} 120 0 2 0 {name=l_mplus_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mplus
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -30 420 -70 {lab=swing}
C {devices/lab_pin.sym} 420 -70 2 0 {name=l_mminus_d sig_type=std_logic lab=swing}
N 420 30 420 70 {lab=tail}
C {devices/lab_pin.sym} 420 70 2 0 {name=l_mminus_s sig_type=std_logic lab=tail}
N 380 0 340 0 {lab=in_n}
C {devices/lab_pin.sym} 340 0 0 0 {name=l_mminus_g sig_type=std_logic lab=in_n}
N 420 0 520 0 {lab=vss}
C {devices/lab_pin.sym} 520 0 2 0 {name=l_mminus_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mminus
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -170 20 -130 {lab=mirror}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l_mload_d sig_type=std_logic lab=mirror}
N 20 -230 20 -270 {lab=vdd}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l_mload_s sig_type=std_logic lab=vdd}
N -20 -200 -60 -200 {lab=mirror}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l_mload_g sig_type=std_logic lab=mirror}
N 20 -200 120 -200 {lab=vdd}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l_mload_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mload
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -170 420 -130 {lab=swing}
C {devices/lab_pin.sym} 420 -130 2 0 {name=l_mload_out_d sig_type=std_logic lab=swing}
N 420 -230 420 -270 {lab=vdd}
C {devices/lab_pin.sym} 420 -270 2 0 {name=l_mload_out_s sig_type=std_logic lab=vdd}
N 380 -200 340 -200 {lab=mirror}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l_mload_out_g sig_type=std_logic lab=mirror}
N 420 -200 520 -200 {lab=vdd}
C {devices/lab_pin.sym} 520 -200 2 0 {name=l_mload_out_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mload_out
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 -170 820 -130 {lab=swing_b}
C {devices/lab_pin.sym} 820 -130 2 0 {name=l_msquare_p_d sig_type=std_logic lab=swing_b}
N 820 -230 820 -270 {lab=vdd}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l_msquare_p_s sig_type=std_logic lab=vdd}
N 780 -200 740 -200 {lab=swing}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l_msquare_p_g sig_type=std_logic lab=swing}
N 820 -200 920 -200 {lab=vdd}
C {devices/lab_pin.sym} 920 -200 2 0 {name=l_msquare_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=Msquare_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 -30 820 -70 {lab=swing_b}
C {devices/lab_pin.sym} 820 -70 2 0 {name=l_msquare_n_d sig_type=std_logic lab=swing_b}
N 820 30 820 70 {lab=vss}
C {devices/lab_pin.sym} 820 70 2 0 {name=l_msquare_n_s sig_type=std_logic lab=vss}
N 780 0 740 0 {lab=swing}
C {devices/lab_pin.sym} 740 0 0 0 {name=l_msquare_n_g sig_type=std_logic lab=swing}
N 820 0 920 0 {lab=vss}
C {devices/lab_pin.sym} 920 0 2 0 {name=l_msquare_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=Msquare_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 -170 1220 -130 {lab=out}
C {devices/lab_pin.sym} 1220 -130 2 0 {name=l_mout_p_d sig_type=std_logic lab=out}
N 1220 -230 1220 -270 {lab=vdd}
C {devices/lab_pin.sym} 1220 -270 2 0 {name=l_mout_p_s sig_type=std_logic lab=vdd}
N 1180 -200 1140 -200 {lab=swing_b}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l_mout_p_g sig_type=std_logic lab=swing_b}
N 1220 -200 1320 -200 {lab=vdd}
C {devices/lab_pin.sym} 1320 -200 2 0 {name=l_mout_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=Mout_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 -30 1220 -70 {lab=out}
C {devices/lab_pin.sym} 1220 -70 2 0 {name=l_mout_n_d sig_type=std_logic lab=out}
N 1220 30 1220 70 {lab=vss}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l_mout_n_s sig_type=std_logic lab=vss}
N 1180 0 1140 0 {lab=swing_b}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l_mout_n_g sig_type=std_logic lab=swing_b}
N 1220 0 1320 0 {lab=vss}
C {devices/lab_pin.sym} 1320 0 2 0 {name=l_mout_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=Mout_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
