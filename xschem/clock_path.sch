v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clock_path: the delay element's clock path, from the 4.9 GHz clock to the eight mixer phases} -420 -260 0 0 0.4 0.4 {}
T {vdd_divider feeds the divider, vdd the bias, converters and phase gates, and vdd_drive the switch drivers.} -420 -220 0 0 0.3 0.3 {}
T {The delay element ties the three together. They are apart here so that the clock bench can read each part's current.} -420 -190 0 0 0.3 0.3 {}
T {Benches start the divider with a current kick into i_p, the net labelled here.} -420 -160 0 0 0.3 0.3 {}
T {Written by xschem/phases.py, which is the source to edit.} -420 -130 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=clk_p}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=clk_n}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=ibias}
C {devices/opin.sym} -400 -20 0 0 {name=p4 lab=up0}
C {devices/opin.sym} -400 20 0 0 {name=p5 lab=up90}
C {devices/opin.sym} -400 60 0 0 {name=p6 lab=up180}
C {devices/opin.sym} -400 100 0 0 {name=p7 lab=up270}
C {devices/opin.sym} -400 140 0 0 {name=p8 lab=down0}
C {devices/opin.sym} -400 180 0 0 {name=p9 lab=down90}
C {devices/opin.sym} -400 220 0 0 {name=p10 lab=down180}
C {devices/opin.sym} -400 260 0 0 {name=p11 lab=down270}
C {devices/iopin.sym} -400 300 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 340 0 0 {name=p13 lab=vdd_drive}
C {devices/iopin.sym} -400 380 0 0 {name=p14 lab=vdd_divider}
C {devices/iopin.sym} -400 420 0 0 {name=p15 lab=vss}
C {divider.sym} 0 600 0 0 {name=xdivider}
C {devices/lab_pin.sym} -140 540 0 0 {name=l_xdivider_clk_p sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} -140 580 0 0 {name=l_xdivider_clk_n sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} -140 620 0 0 {name=l_xdivider_divider_bias sig_type=std_logic lab=divider_bias}
C {devices/lab_pin.sym} 140 540 2 0 {name=l_xdivider_i_p sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 140 580 2 0 {name=l_xdivider_i_n sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 140 620 2 0 {name=l_xdivider_q_p sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 140 660 2 0 {name=l_xdivider_q_n sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} -80 480 0 0 {name=l_xdivider_vdd sig_type=std_logic lab=vdd_divider}
C {devices/lab_pin.sym} -80 720 0 0 {name=l_xdivider_vss sig_type=std_logic lab=vss}
C {clock_phases.sym} 600 600 0 0 {name=xphases}
C {devices/lab_pin.sym} 460 520 0 0 {name=l_xphases_i_p sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 460 560 0 0 {name=l_xphases_i_n sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 460 600 0 0 {name=l_xphases_q_p sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 460 640 0 0 {name=l_xphases_q_n sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 460 680 0 0 {name=l_xphases_ibias sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 740 440 2 0 {name=l_xphases_divider_bias sig_type=std_logic lab=divider_bias}
C {devices/lab_pin.sym} 740 480 2 0 {name=l_xphases_up0 sig_type=std_logic lab=up0}
C {devices/lab_pin.sym} 740 520 2 0 {name=l_xphases_up90 sig_type=std_logic lab=up90}
C {devices/lab_pin.sym} 740 560 2 0 {name=l_xphases_up180 sig_type=std_logic lab=up180}
C {devices/lab_pin.sym} 740 600 2 0 {name=l_xphases_up270 sig_type=std_logic lab=up270}
C {devices/lab_pin.sym} 740 640 2 0 {name=l_xphases_down0 sig_type=std_logic lab=down0}
C {devices/lab_pin.sym} 740 680 2 0 {name=l_xphases_down90 sig_type=std_logic lab=down90}
C {devices/lab_pin.sym} 740 720 2 0 {name=l_xphases_down180 sig_type=std_logic lab=down180}
C {devices/lab_pin.sym} 740 760 2 0 {name=l_xphases_down270 sig_type=std_logic lab=down270}
C {devices/lab_pin.sym} 520 380 0 0 {name=l_xphases_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 380 0 0 {name=l_xphases_vdd_drive sig_type=std_logic lab=vdd_drive}
C {devices/lab_pin.sym} 600 820 0 0 {name=l_xphases_vss sig_type=std_logic lab=vss}
