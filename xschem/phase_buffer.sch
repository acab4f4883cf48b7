v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {phase_buffer: one converter output, buffered as prompt and inverted as late} -420 -260 0 0 0.4 0.4 {}
T {prompt starts the up-conversion window of its phase, and late ends the window of the phase before.} -420 -220 0 0 0.3 0.3 {}
T {The inverters from prompt to late stretch that window past a quarter period.} -420 -190 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -100 0 0 {name=p2 lab=prompt}
C {devices/opin.sym} -400 -60 0 0 {name=p3 lab=late}
C {devices/iopin.sym} -400 -20 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=vss}
N 20 -170 20 -130 {lab=early}
C {devices/lab_pin.sym} 20 -130 2 0 {name=l_mearly_p_d sig_type=std_logic lab=early}
N 20 -230 20 -270 {lab=vdd}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l_mearly_p_s sig_type=std_logic lab=vdd}
N -20 -200 -60 -200 {lab=in}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l_mearly_p_g sig_type=std_logic lab=in}
N 20 -200 120 -200 {lab=vdd}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l_mearly_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mearly_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 20 -70 {lab=early}
C {devices/lab_pin.sym} 20 -70 2 0 {name=l_mearly_n_d sig_type=std_logic lab=early}
N 20 30 20 70 {lab=vss}
C {devices/lab_pin.sym} 20 70 2 0 {name=l_mearly_n_s sig_type=std_logic lab=vss}
N -20 0 -60 0 {lab=in}
C {devices/lab_pin.sym} -60 0 0 0 {name=l_mearly_n_g sig_type=std_logic lab=in}
N 20 0 120 0 {lab=vss}
C {devices/lab_pin.sym} 120 0 2 0 {name=l_mearly_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mearly_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 -170 420 -130 {lab=prompt}
C {devices/lab_pin.sym} 420 -130 2 0 {name=l_mprompt_p_d sig_type=std_logic lab=prompt}
N 420 -230 420 -270 {lab=vdd}
C {devices/lab_pin.sym} 420 -270 2 0 {name=l_mprompt_p_s sig_type=std_logic lab=vdd}
N 380 -200 340 -200 {lab=early}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l_mprompt_p_g sig_type=std_logic lab=early}
N 420 -200 520 -200 {lab=vdd}
C {devices/lab_pin.sym} 520 -200 2 0 {name=l_mprompt_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=Mprompt_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 -30 420 -70 {lab=prompt}
C {devices/lab_pin.sym} 420 -70 2 0 {name=l_mprompt_n_d sig_type=std_logic lab=prompt}
N 420 30 420 70 {lab=vss}
C {devices/lab_pin.sym} 420 70 2 0 {name=l_mprompt_n_s sig_type=std_logic lab=vss}
N 380 0 340 0 {lab=early}
C {devices/lab_pin.sym} 340 0 0 0 {name=l_mprompt_n_g sig_type=std_logic lab=early}
N 420 0 520 0 {lab=vss}
C {devices/lab_pin.sym} 520 0 2 0 {name=l_mprompt_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=Mprompt_n
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 230 820 270 {lab=late1}
C {devices/lab_pin.sym} 820 270 2 0 {name=l_mlate0_p_d sig_type=std_logic lab=late1}
N 820 170 820 130 {lab=vdd}
C {devices/lab_pin.sym} 820 130 2 0 {name=l_mlate0_p_s sig_type=std_logic lab=vdd}
N 780 200 740 200 {lab=prompt}
C {devices/lab_pin.sym} 740 200 0 0 {name=l_mlate0_p_g sig_type=std_logic lab=prompt}
N 820 200 920 200 {lab=vdd}
C {devices/lab_pin.sym} 920 200 2 0 {name=l_mlate0_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Mlate0_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 370 820 330 {lab=late1}
C {devices/lab_pin.sym} 820 330 2 0 {name=l_mlate0_n_d sig_type=std_logic lab=late1}
N 820 430 820 470 {lab=vss}
C {devices/lab_pin.sym} 820 470 2 0 {name=l_mlate0_n_s sig_type=std_logic lab=vss}
N 780 400 740 400 {lab=prompt}
C {devices/lab_pin.sym} 740 400 0 0 {name=l_mlate0_n_g sig_type=std_logic lab=prompt}
N 820 400 920 400 {lab=vss}
C {devices/lab_pin.sym} 920 400 2 0 {name=l_mlate0_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=Mlate0_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 230 1220 270 {lab=late2}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l_mlate1_p_d sig_type=std_logic lab=late2}
N 1220 170 1220 130 {lab=vdd}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l_mlate1_p_s sig_type=std_logic lab=vdd}
N 1180 200 1140 200 {lab=late1}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l_mlate1_p_g sig_type=std_logic lab=late1}
N 1220 200 1320 200 {lab=vdd}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l_mlate1_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Mlate1_p
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 370 1220 330 {lab=late2}
C {devices/lab_pin.sym} 1220 330 2 0 {name=l_mlate1_n_d sig_type=std_logic lab=late2}
N 1220 430 1220 470 {lab=vss}
C {devices/lab_pin.sym} 1220 470 2 0 {name=l_mlate1_n_s sig_type=std_logic lab=vss}
N 1180 400 1140 400 {lab=late1}
C {devices/lab_pin.sym} 1140 400 0 0 {name=l_mlate1_n_g sig_type=std_logic lab=late1}
N 1220 400 1320 400 {lab=vss}
C {devices/lab_pin.sym} 1320 400 2 0 {name=l_mlate1_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Mlate1_n
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1620 -170 1620 -130 {lab=late}
C {devices/lab_pin.sym} 1620 -130 2 0 {name=l_mlate_p_d sig_type=std_logic lab=late}
N 1620 -230 1620 -270 {lab=vdd}
C {devices/lab_pin.sym} 1620 -270 2 0 {name=l_mlate_p_s sig_type=std_logic lab=vdd}
N 1580 -200 1540 -200 {lab=late2}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l_mlate_p_g sig_type=std_logic lab=late2}
N 1620 -200 1720 -200 {lab=vdd}
C {devices/lab_pin.sym} 1720 -200 2 0 {name=l_mlate_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=Mlate_p
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 -30 1620 -70 {lab=late}
C {devices/lab_pin.sym} 1620 -70 2 0 {name=l_mlate_n_d sig_type=std_logic lab=late}
N 1620 30 1620 70 {lab=vss}
C {devices/lab_pin.sym} 1620 70 2 0 {name=l_mlate_n_s sig_type=std_logic lab=vss}
N 1580 0 1540 0 {lab=late2}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l_mlate_n_g sig_type=std_logic lab=late2}
N 1620 0 1720 0 {lab=vss}
C {devices/lab_pin.sym} 1720 0 2 0 {name=l_mlate_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=Mlate_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
