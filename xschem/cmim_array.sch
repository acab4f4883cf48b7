v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cmim_array: the delay bank, 13 + 1 + 2 + 4 cmim units of 24.45 um on one bottom plate} -420 -260 0 0 0.4 0.4 {}
T {Dummy strips are shorted in the layout, so they have no device here.} -420 -220 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -140 0 0 {name=p1 lab=top0}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=top1}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=top2}
C {devices/iopin.sym} -400 -20 0 0 {name=p4 lab=top3}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=bottom}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=Cfixed[12:0]
model=cap_cmim
w=24.45e-6
l=24.45e-6
m=1
spiceprefix=X}
N 0 -130 0 -170 {lab=top0}
C {devices/lab_pin.sym} 0 -170 2 0 {name=l_fixed_top sig_type=std_logic lab=top0}
N 0 -70 0 -30 {lab=bottom}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l_fixed_bottom sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 200 -100 0 0 {name=Cbit0
model=cap_cmim
w=24.45e-6
l=24.45e-6
m=1
spiceprefix=X}
N 200 -130 200 -170 {lab=top1}
C {devices/lab_pin.sym} 200 -170 2 0 {name=l_bit0_top sig_type=std_logic lab=top1}
N 200 -70 200 -30 {lab=bottom}
C {devices/lab_pin.sym} 200 -30 2 0 {name=l_bit0_bottom sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=Cbit1[1:0]
model=cap_cmim
w=24.45e-6
l=24.45e-6
m=1
spiceprefix=X}
N 400 -130 400 -170 {lab=top2}
C {devices/lab_pin.sym} 400 -170 2 0 {name=l_bit1_top sig_type=std_logic lab=top2}
N 400 -70 400 -30 {lab=bottom}
C {devices/lab_pin.sym} 400 -30 2 0 {name=l_bit1_bottom sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=Cbit2[3:0]
model=cap_cmim
w=24.45e-6
l=24.45e-6
m=1
spiceprefix=X}
N 600 -130 600 -170 {lab=top3}
C {devices/lab_pin.sym} 600 -170 2 0 {name=l_bit2_top sig_type=std_logic lab=top3}
N 600 -70 600 -30 {lab=bottom}
C {devices/lab_pin.sym} 600 -30 2 0 {name=l_bit2_bottom sig_type=std_logic lab=bottom}
