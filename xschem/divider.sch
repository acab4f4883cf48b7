v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {divider: master-slave CML divide-by-2, I from the master and Q from the slave, Q a quarter period behind I} -420 -260 0 0 0.4 0.4 {}
T {divider_bias takes the block's 50 uA reference straight into the replica, with no mirror between.} -420 -220 0 0 0.3 0.3 {}
T {The replica is a sixth of one tail, in width and in the conductance of its source rppd, so each tail idles near 300 uA.} -420 -190 0 0 0.3 0.3 {}
T {The master tracks while clk_p is high and the slave while clk_n is high.} -420 -160 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=clk_p}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=clk_n}
C {devices/iopin.sym} -400 -60 0 0 {name=p3 lab=divider_bias}
C {devices/opin.sym} -400 -20 0 0 {name=p4 lab=i_p}
C {devices/opin.sym} -400 20 0 0 {name=p5 lab=i_n}
C {devices/opin.sym} -400 60 0 0 {name=p6 lab=q_p}
C {devices/opin.sym} -400 100 0 0 {name=p7 lab=q_n}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 180 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=Mreplica
l=0.26u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 620 -30 620 -70 {lab=divider_bias}
C {devices/lab_pin.sym} 620 -70 2 0 {name=l_mreplica_top sig_type=std_logic lab=divider_bias}
N 580 0 540 0 {lab=divider_bias}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_mreplica_g sig_type=std_logic lab=divider_bias}
N 620 30 620 70 {lab=replica_source}
C {devices/lab_pin.sym} 620 70 2 0 {name=l_mreplica_bottom sig_type=std_logic lab=replica_source}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=Rreplica
w=0.5e-6
l=3.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 720 170 720 130 {lab=replica_source}
C {devices/lab_pin.sym} 720 130 2 0 {name=l_rreplica_p sig_type=std_logic lab=replica_source}
N 720 230 720 270 {lab=vss}
C {devices/lab_pin.sym} 720 270 2 0 {name=l_rreplica_m sig_type=std_logic lab=vss}
N 620 0 660 0 {lab=vss}
C {devices/lab_pin.sym} 660 0 2 0 {name=l_mreplica_b sig_type=std_logic lab=vss}
C {clocked_tails.sym} 0 400 0 0 {name=xtails_master}
C {devices/lab_pin.sym} -140 360 0 0 {name=l_xtails_master_clock_track sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} -140 400 0 0 {name=l_xtails_master_clock_hold sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} -140 440 0 0 {name=l_xtails_master_bias sig_type=std_logic lab=divider_bias}
C {devices/lab_pin.sym} 140 360 2 0 {name=l_xtails_master_tail_track sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 140 400 2 0 {name=l_xtails_master_tail_hold sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} -80 500 0 0 {name=l_xtails_master_vss sig_type=std_logic lab=vss}
C {clocked_tails.sym} 600 400 0 0 {name=xtails_slave}
C {devices/lab_pin.sym} 460 360 0 0 {name=l_xtails_slave_clock_track sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 460 400 0 0 {name=l_xtails_slave_clock_hold sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 460 440 0 0 {name=l_xtails_slave_bias sig_type=std_logic lab=divider_bias}
C {devices/lab_pin.sym} 740 360 2 0 {name=l_xtails_slave_tail_track sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 740 400 2 0 {name=l_xtails_slave_tail_hold sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 520 500 0 0 {name=l_xtails_slave_vss sig_type=std_logic lab=vss}
C {cml_latch.sym} 0 800 0 0 {name=xmaster}
C {devices/lab_pin.sym} -140 780 0 0 {name=l_xmaster_data_p sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} -140 820 0 0 {name=l_xmaster_data_n sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 140 780 2 0 {name=l_xmaster_out_p sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 140 820 2 0 {name=l_xmaster_out_n sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} -80 880 0 0 {name=l_xmaster_tail_track sig_type=std_logic lab=master_track}
C {devices/lab_pin.sym} 0 880 0 0 {name=l_xmaster_tail_hold sig_type=std_logic lab=master_hold}
C {devices/lab_pin.sym} -80 720 0 0 {name=l_xmaster_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 880 2 0 {name=l_xmaster_vss sig_type=std_logic lab=vss}
C {cml_latch.sym} 600 800 0 0 {name=xslave}
C {devices/lab_pin.sym} 460 780 0 0 {name=l_xslave_data_p sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 460 820 0 0 {name=l_xslave_data_n sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 740 780 2 0 {name=l_xslave_out_p sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 740 820 2 0 {name=l_xslave_out_n sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 520 880 0 0 {name=l_xslave_tail_track sig_type=std_logic lab=slave_track}
C {devices/lab_pin.sym} 600 880 0 0 {name=l_xslave_tail_hold sig_type=std_logic lab=slave_hold}
C {devices/lab_pin.sym} 520 720 0 0 {name=l_xslave_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 880 2 0 {name=l_xslave_vss sig_type=std_logic lab=vss}
