v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clocked_tails: the clocked tails of one CML latch, short-channel NMOS with gates of their own} -420 -260 0 0 0.4 0.4 {}
T {Each gate takes its clock through a 17 um cmim and its bias through a 10 kOhm rppd from the replica.} -420 -220 0 0 0.3 0.3 {}
T {The corner of that coupling is below 50 MHz, far below the 4.9 GHz clock. The tails are 0.26 um long, twice the minimum, for matching.} -420 -190 0 0 0.3 0.3 {}
T {A 0.33 kOhm rppd under each tail degenerates it, so its current follows the clock nearly linearly and a larger clock draws little more.} -420 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=clock_track}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=clock_hold}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=bias}
C {devices/iopin.sym} -400 -20 0 0 {name=p4 lab=tail_track}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=tail_hold}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cclock_track
model=cap_cmim
w=17e-6
l=17e-6
m=1
spiceprefix=X
}
N 0 -30 0 -70 {lab=clock_track}
C {devices/lab_pin.sym} 0 -70 2 0 {name=l_cclock_track_top sig_type=std_logic lab=clock_track}
N 0 30 0 70 {lab=gate_track}
C {devices/lab_pin.sym} 0 70 2 0 {name=l_cclock_track_bottom sig_type=std_logic lab=gate_track}
C {sg13g2_pr/rppd.sym} 120 0 0 0 {name=Rbias_track
w=0.5e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 120 -30 120 -70 {lab=bias}
C {devices/lab_pin.sym} 120 -70 2 0 {name=l_rbias_track_p sig_type=std_logic lab=bias}
N 120 30 120 70 {lab=gate_track}
C {devices/lab_pin.sym} 120 70 2 0 {name=l_rbias_track_m sig_type=std_logic lab=gate_track}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=Mtail_track
l=0.26u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 220 20 180 {lab=tail_track}
C {devices/lab_pin.sym} 20 180 2 0 {name=l_mtail_track_top sig_type=std_logic lab=tail_track}
N -20 250 -60 250 {lab=gate_track}
C {devices/lab_pin.sym} -60 250 0 0 {name=l_mtail_track_g sig_type=std_logic lab=gate_track}
N 20 280 20 320 {lab=source_track}
C {devices/lab_pin.sym} 20 320 2 0 {name=l_mtail_track_bottom sig_type=std_logic lab=source_track}
N 20 250 60 250 {lab=vss}
C {devices/lab_pin.sym} 60 250 2 0 {name=l_mtail_track_b sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Cclock_hold
model=cap_cmim
w=17e-6
l=17e-6
m=1
spiceprefix=X
}
N 300 -30 300 -70 {lab=clock_hold}
C {devices/lab_pin.sym} 300 -70 2 0 {name=l_cclock_hold_top sig_type=std_logic lab=clock_hold}
N 300 30 300 70 {lab=gate_hold}
C {devices/lab_pin.sym} 300 70 2 0 {name=l_cclock_hold_bottom sig_type=std_logic lab=gate_hold}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=Rbias_hold
w=0.5e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 420 -30 420 -70 {lab=bias}
C {devices/lab_pin.sym} 420 -70 2 0 {name=l_rbias_hold_p sig_type=std_logic lab=bias}
N 420 30 420 70 {lab=gate_hold}
C {devices/lab_pin.sym} 420 70 2 0 {name=l_rbias_hold_m sig_type=std_logic lab=gate_hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Mtail_hold
l=0.26u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 220 320 180 {lab=tail_hold}
C {devices/lab_pin.sym} 320 180 2 0 {name=l_mtail_hold_top sig_type=std_logic lab=tail_hold}
N 280 250 240 250 {lab=gate_hold}
C {devices/lab_pin.sym} 240 250 0 0 {name=l_mtail_hold_g sig_type=std_logic lab=gate_hold}
N 320 280 320 320 {lab=source_hold}
C {devices/lab_pin.sym} 320 320 2 0 {name=l_mtail_hold_bottom sig_type=std_logic lab=source_hold}
N 320 250 360 250 {lab=vss}
C {devices/lab_pin.sym} 360 250 2 0 {name=l_mtail_hold_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 120 500 0 0 {name=Rsource_track
w=3e-6
l=3.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 120 470 120 430 {lab=source_track}
C {devices/lab_pin.sym} 120 430 2 0 {name=l_rsource_track_p sig_type=std_logic lab=source_track}
N 120 530 120 570 {lab=vss}
C {devices/lab_pin.sym} 120 570 2 0 {name=l_rsource_track_m sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 420 500 0 0 {name=Rsource_hold
w=3e-6
l=3.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 420 470 420 430 {lab=source_hold}
C {devices/lab_pin.sym} 420 430 2 0 {name=l_rsource_hold_p sig_type=std_logic lab=source_hold}
N 420 530 420 570 {lab=vss}
C {devices/lab_pin.sym} 420 570 2 0 {name=l_rsource_hold_m sig_type=std_logic lab=vss}
