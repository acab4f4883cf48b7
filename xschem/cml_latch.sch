v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cml_latch: CML latch on two hbt_pairs with rppd loads, track and hold pairs on one level} -420 -260 0 0 0.4 0.4 {}
T {The track pair follows data while its tail conducts, and the cross-coupled hold pair keeps the state while the other tail does.} -420 -220 0 0 0.3 0.3 {}
T {Each load is 0.75 kOhm of rppd, 2 um wide and 5.5 um long.} -420 -190 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=data_p}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=data_n}
C {devices/opin.sym} -400 -60 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -400 -20 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=tail_track}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=tail_hold}
C {devices/iopin.sym} -400 100 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rload_p
w=2e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 0 -30 0 -70 {lab=vdd}
C {devices/lab_pin.sym} 0 -70 2 0 {name=l_rload_p_p sig_type=std_logic lab=vdd}
N 0 30 0 70 {lab=out_p}
C {devices/lab_pin.sym} 0 70 2 0 {name=l_rload_p_m sig_type=std_logic lab=out_p}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=Rload_n
w=2e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 200 -30 200 -70 {lab=vdd}
C {devices/lab_pin.sym} 200 -70 2 0 {name=l_rload_n_p sig_type=std_logic lab=vdd}
N 200 30 200 70 {lab=out_n}
C {devices/lab_pin.sym} 200 70 2 0 {name=l_rload_n_m sig_type=std_logic lab=out_n}
C {hbt_pair.sym} 0 400 0 0 {name=xtrack}
C {devices/lab_pin.sym} -100 340 0 0 {name=l_xtrack_collector_p sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} -100 380 0 0 {name=l_xtrack_collector_n sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -100 420 0 0 {name=l_xtrack_base_p sig_type=std_logic lab=data_p}
C {devices/lab_pin.sym} -100 460 0 0 {name=l_xtrack_base_n sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 100 400 2 0 {name=l_xtrack_emitter sig_type=std_logic lab=tail_track}
C {devices/lab_pin.sym} 0 520 0 0 {name=l_xtrack_vss sig_type=std_logic lab=vss}
C {hbt_pair.sym} 600 400 0 0 {name=xhold}
C {devices/lab_pin.sym} 500 340 0 0 {name=l_xhold_collector_p sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 500 380 0 0 {name=l_xhold_collector_n sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 500 420 0 0 {name=l_xhold_base_p sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 500 460 0 0 {name=l_xhold_base_n sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 700 400 2 0 {name=l_xhold_emitter sig_type=std_logic lab=tail_hold}
C {devices/lab_pin.sym} 600 520 0 0 {name=l_xhold_vss sig_type=std_logic lab=vss}
