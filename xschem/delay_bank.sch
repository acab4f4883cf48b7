v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {delay_bank: 9 fixed cmim units of 19.27 um across bb_p and bb_n, and 1, 2 and 4 units behind switches from bb_p} -420 -460 0 0 0.4 0.4 {}
T {The bottom plates are bb_n. Each switch is 5.4 um per unit, so every group has the same R x C.} -420 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -140 0 0 {name=p1 lab=bb_p}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=bb_n}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=delay0}
C {devices/ipin.sym} -300 -20 0 0 {name=p4 lab=delay1}
C {devices/ipin.sym} -300 20 0 0 {name=p5 lab=delay2}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=Cfixed[8:0]
model=cap_cmim
w=19.27e-6
l=19.27e-6
m=1
spiceprefix=X}
N 0 -130 0 -170 {lab=bb_p}
C {devices/lab_pin.sym} 0 -170 2 0 {name=l_fixed_top sig_type=std_logic lab=bb_p}
N 0 -70 0 -30 {lab=bb_n}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l_fixed_bottom sig_type=std_logic lab=bb_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -300 0 0 {name=Mbit0
l=0.13u
w=5.4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 200 -330 200 -370 {lab=bit0_plate}
C {devices/lab_pin.sym} 200 -370 2 0 {name=l_bit0_d sig_type=std_logic lab=bit0_plate}
N 200 -270 200 -230 {lab=bb_p}
C {devices/lab_pin.sym} 200 -230 2 0 {name=l_bit0_s sig_type=std_logic lab=bb_p}
N 160 -300 120 -300 {lab=delay0}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l_bit0_g sig_type=std_logic lab=delay0}
N 200 -300 280 -300 {lab=vss}
C {devices/lab_pin.sym} 280 -300 2 0 {name=l_bit0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=Cbit0
model=cap_cmim
w=19.27e-6
l=19.27e-6
m=1
spiceprefix=X}
N 200 -130 200 -170 {lab=bit0_plate}
C {devices/lab_pin.sym} 200 -170 2 0 {name=l_bit0_top sig_type=std_logic lab=bit0_plate}
N 200 -70 200 -30 {lab=bb_n}
C {devices/lab_pin.sym} 200 -30 2 0 {name=l_bit0_bottom sig_type=std_logic lab=bb_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -300 0 0 {name=Mbit1
l=0.13u
w=10.8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 400 -330 400 -370 {lab=bit1_plate}
C {devices/lab_pin.sym} 400 -370 2 0 {name=l_bit1_d sig_type=std_logic lab=bit1_plate}
N 400 -270 400 -230 {lab=bb_p}
C {devices/lab_pin.sym} 400 -230 2 0 {name=l_bit1_s sig_type=std_logic lab=bb_p}
N 360 -300 320 -300 {lab=delay1}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l_bit1_g sig_type=std_logic lab=delay1}
N 400 -300 480 -300 {lab=vss}
C {devices/lab_pin.sym} 480 -300 2 0 {name=l_bit1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=Cbit1[1:0]
model=cap_cmim
w=19.27e-6
l=19.27e-6
m=1
spiceprefix=X}
N 400 -130 400 -170 {lab=bit1_plate}
C {devices/lab_pin.sym} 400 -170 2 0 {name=l_bit1_top sig_type=std_logic lab=bit1_plate}
N 400 -70 400 -30 {lab=bb_n}
C {devices/lab_pin.sym} 400 -30 2 0 {name=l_bit1_bottom sig_type=std_logic lab=bb_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -300 0 0 {name=Mbit2
l=0.13u
w=21.6u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 600 -330 600 -370 {lab=bit2_plate}
C {devices/lab_pin.sym} 600 -370 2 0 {name=l_bit2_d sig_type=std_logic lab=bit2_plate}
N 600 -270 600 -230 {lab=bb_p}
C {devices/lab_pin.sym} 600 -230 2 0 {name=l_bit2_s sig_type=std_logic lab=bb_p}
N 560 -300 520 -300 {lab=delay2}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l_bit2_g sig_type=std_logic lab=delay2}
N 600 -300 680 -300 {lab=vss}
C {devices/lab_pin.sym} 680 -300 2 0 {name=l_bit2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=Cbit2[3:0]
model=cap_cmim
w=19.27e-6
l=19.27e-6
m=1
spiceprefix=X}
N 600 -130 600 -170 {lab=bit2_plate}
C {devices/lab_pin.sym} 600 -170 2 0 {name=l_bit2_top sig_type=std_logic lab=bit2_plate}
N 600 -70 600 -30 {lab=bb_n}
C {devices/lab_pin.sym} 600 -30 2 0 {name=l_bit2_bottom sig_type=std_logic lab=bb_n}
