v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clock_phases: the eight mixer phases from the divider's quadrature outputs} -420 -260 0 0 0.4 0.4 {}
T {Each up-conversion window starts one stage after the opposite phase signal falls, which is where its own signal rises,} -420 -220 0 0 0.3 0.3 {}
T {and ends one stage after the next signal rises. Each down-conversion window ends on the same edge as its up window} -420 -190 0 0 0.3 0.3 {}
T {and starts only once the previous down driver's input has risen. ibias is the nmos_mirror's reference, which also biases} -420 -160 0 0 0.3 0.3 {}
T {the converters' pairs, and divider_bias carries 50 uA into the divider's replica.} -420 -130 0 0 0.3 0.3 {}
T {Written by xschem/phases.py, which is the source to edit.} -420 -100 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=i_p}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=i_n}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=q_p}
C {devices/ipin.sym} -400 -20 0 0 {name=p4 lab=q_n}
C {devices/ipin.sym} -400 20 0 0 {name=p5 lab=ibias}
C {devices/opin.sym} -400 60 0 0 {name=p6 lab=divider_bias}
C {devices/opin.sym} -400 100 0 0 {name=p7 lab=up0}
C {devices/opin.sym} -400 140 0 0 {name=p8 lab=up90}
C {devices/opin.sym} -400 180 0 0 {name=p9 lab=up180}
C {devices/opin.sym} -400 220 0 0 {name=p10 lab=up270}
C {devices/opin.sym} -400 260 0 0 {name=p11 lab=down0}
C {devices/opin.sym} -400 300 0 0 {name=p12 lab=down90}
C {devices/opin.sym} -400 340 0 0 {name=p13 lab=down180}
C {devices/opin.sym} -400 380 0 0 {name=p14 lab=down270}
C {devices/iopin.sym} -400 420 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 460 0 0 {name=p16 lab=vdd_drive}
C {devices/iopin.sym} -400 500 0 0 {name=p17 lab=vss}
N 20 230 20 270 {lab=divider_feed}
C {devices/lab_pin.sym} 20 270 2 0 {name=l_mdiode0_d sig_type=std_logic lab=divider_feed}
N 20 170 20 130 {lab=vdd}
C {devices/lab_pin.sym} 20 130 2 0 {name=l_mdiode0_s sig_type=std_logic lab=vdd}
N -20 200 -60 200 {lab=divider_feed}
C {devices/lab_pin.sym} -60 200 0 0 {name=l_mdiode0_g sig_type=std_logic lab=divider_feed}
N 20 200 120 200 {lab=vdd}
C {devices/lab_pin.sym} 120 200 2 0 {name=l_mdiode0_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mdiode0
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 230 420 270 {lab=divider_feed}
C {devices/lab_pin.sym} 420 270 2 0 {name=l_mdiode1_d sig_type=std_logic lab=divider_feed}
N 420 170 420 130 {lab=vdd}
C {devices/lab_pin.sym} 420 130 2 0 {name=l_mdiode1_s sig_type=std_logic lab=vdd}
N 380 200 340 200 {lab=divider_feed}
C {devices/lab_pin.sym} 340 200 0 0 {name=l_mdiode1_g sig_type=std_logic lab=divider_feed}
N 420 200 520 200 {lab=vdd}
C {devices/lab_pin.sym} 520 200 2 0 {name=l_mdiode1_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mdiode1
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 230 820 270 {lab=divider_feed}
C {devices/lab_pin.sym} 820 270 2 0 {name=l_mdiode2_d sig_type=std_logic lab=divider_feed}
N 820 170 820 130 {lab=vdd}
C {devices/lab_pin.sym} 820 130 2 0 {name=l_mdiode2_s sig_type=std_logic lab=vdd}
N 780 200 740 200 {lab=divider_feed}
C {devices/lab_pin.sym} 740 200 0 0 {name=l_mdiode2_g sig_type=std_logic lab=divider_feed}
N 820 200 920 200 {lab=vdd}
C {devices/lab_pin.sym} 920 200 2 0 {name=l_mdiode2_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Mdiode2
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 230 1220 270 {lab=divider_feed}
C {devices/lab_pin.sym} 1220 270 2 0 {name=l_mdiode3_d sig_type=std_logic lab=divider_feed}
N 1220 170 1220 130 {lab=vdd}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l_mdiode3_s sig_type=std_logic lab=vdd}
N 1180 200 1140 200 {lab=divider_feed}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l_mdiode3_g sig_type=std_logic lab=divider_feed}
N 1220 200 1320 200 {lab=vdd}
C {devices/lab_pin.sym} 1320 200 2 0 {name=l_mdiode3_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Mdiode3
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1620 230 1620 270 {lab=divider_bias}
C {devices/lab_pin.sym} 1620 270 2 0 {name=l_mfeed_d sig_type=std_logic lab=divider_bias}
N 1620 170 1620 130 {lab=vdd}
C {devices/lab_pin.sym} 1620 130 2 0 {name=l_mfeed_s sig_type=std_logic lab=vdd}
N 1580 200 1540 200 {lab=divider_feed}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l_mfeed_g sig_type=std_logic lab=divider_feed}
N 1620 200 1720 200 {lab=vdd}
C {devices/lab_pin.sym} 1720 200 2 0 {name=l_mfeed_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=Mfeed
l=1u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {nmos_mirror.sym} 0 1000 0 0 {name=xbias}
C {devices/lab_pin.sym} -100 980 0 0 {name=l_xbias_ref sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 100 980 2 0 {name=l_xbias_out sig_type=std_logic lab=divider_feed}
C {devices/lab_pin.sym} 0 1080 0 0 {name=l_xbias_vss sig_type=std_logic lab=vss}
C {clock_converter.sym} 600 1000 0 0 {name=xconvert_i}
C {devices/lab_pin.sym} 480 960 0 0 {name=l_xconvert_i_in_p sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l_xconvert_i_in_n sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l_xconvert_i_nbias sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 720 960 2 0 {name=l_xconvert_i_out_p sig_type=std_logic lab=i_converter}
C {devices/lab_pin.sym} 720 1000 2 0 {name=l_xconvert_i_out_n sig_type=std_logic lab=ib_converter}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l_xconvert_i_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_xconvert_i_vdd sig_type=std_logic lab=vdd}
C {clock_converter.sym} 1200 1000 0 0 {name=xconvert_q}
C {devices/lab_pin.sym} 1080 960 0 0 {name=l_xconvert_q_in_p sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l_xconvert_q_in_n sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1080 1040 0 0 {name=l_xconvert_q_nbias sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 960 2 0 {name=l_xconvert_q_out_p sig_type=std_logic lab=q_converter}
C {devices/lab_pin.sym} 1320 1000 2 0 {name=l_xconvert_q_out_n sig_type=std_logic lab=qb_converter}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l_xconvert_q_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l_xconvert_q_vdd sig_type=std_logic lab=vdd}
C {phase_buffer.sym} 1800 1000 0 0 {name=xbuffer_i}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l_xbuffer_i_in sig_type=std_logic lab=ib_converter}
C {devices/lab_pin.sym} 1940 980 2 0 {name=l_xbuffer_i_phase sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 1940 1020 2 0 {name=l_xbuffer_i_inverse sig_type=std_logic lab=i_inverse}
C {devices/lab_pin.sym} 1720 920 0 0 {name=l_xbuffer_i_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 1080 0 0 {name=l_xbuffer_i_vss sig_type=std_logic lab=vss}
C {phase_buffer.sym} 0 1400 0 0 {name=xbuffer_q}
C {devices/lab_pin.sym} -140 1400 0 0 {name=l_xbuffer_q_in sig_type=std_logic lab=qb_converter}
C {devices/lab_pin.sym} 140 1380 2 0 {name=l_xbuffer_q_phase sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 140 1420 2 0 {name=l_xbuffer_q_inverse sig_type=std_logic lab=q_inverse}
C {devices/lab_pin.sym} -80 1320 0 0 {name=l_xbuffer_q_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 1480 0 0 {name=l_xbuffer_q_vss sig_type=std_logic lab=vss}
C {phase_buffer.sym} 600 1400 0 0 {name=xbuffer_ib}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l_xbuffer_ib_in sig_type=std_logic lab=i_converter}
C {devices/lab_pin.sym} 740 1380 2 0 {name=l_xbuffer_ib_phase sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 740 1420 2 0 {name=l_xbuffer_ib_inverse sig_type=std_logic lab=ib_inverse}
C {devices/lab_pin.sym} 520 1320 0 0 {name=l_xbuffer_ib_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 1480 0 0 {name=l_xbuffer_ib_vss sig_type=std_logic lab=vss}
C {phase_buffer.sym} 1200 1400 0 0 {name=xbuffer_qb}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l_xbuffer_qb_in sig_type=std_logic lab=q_converter}
C {devices/lab_pin.sym} 1340 1380 2 0 {name=l_xbuffer_qb_phase sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1340 1420 2 0 {name=l_xbuffer_qb_inverse sig_type=std_logic lab=qb_inverse}
C {devices/lab_pin.sym} 1120 1320 0 0 {name=l_xbuffer_qb_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 1480 0 0 {name=l_xbuffer_qb_vss sig_type=std_logic lab=vss}
C {phase_driver_up.sym} 1800 1400 0 0 {name=xup0}
C {devices/lab_pin.sym} 1660 1380 0 0 {name=l_xup0_start sig_type=std_logic lab=ib_inverse}
C {devices/lab_pin.sym} 1660 1420 0 0 {name=l_xup0_stop sig_type=std_logic lab=q_inverse}
C {devices/lab_pin.sym} 1940 1400 2 0 {name=l_xup0_out sig_type=std_logic lab=up0}
C {devices/lab_pin.sym} 1720 1320 0 0 {name=l_xup0_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 1320 0 0 {name=l_xup0_vdd_drive sig_type=std_logic lab=vdd_drive}
C {devices/lab_pin.sym} 1800 1480 0 0 {name=l_xup0_vss sig_type=std_logic lab=vss}
C {phase_driver_down.sym} 0 1800 0 0 {name=xdown0}
C {devices/lab_pin.sym} -140 1760 0 0 {name=l_xdown0_previous sig_type=std_logic lab=down270_window_b}
C {devices/lab_pin.sym} -140 1800 0 0 {name=l_xdown0_start sig_type=std_logic lab=i}
C {devices/lab_pin.sym} -140 1840 0 0 {name=l_xdown0_stop sig_type=std_logic lab=q_inverse}
C {devices/lab_pin.sym} 140 1780 2 0 {name=l_xdown0_out sig_type=std_logic lab=down0}
C {devices/lab_pin.sym} 140 1820 2 0 {name=l_xdown0_window_b sig_type=std_logic lab=down0_window_b}
C {devices/lab_pin.sym} -80 1700 0 0 {name=l_xdown0_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 1700 0 0 {name=l_xdown0_vdd_drive sig_type=std_logic lab=vdd_drive}
C {devices/lab_pin.sym} 0 1900 0 0 {name=l_xdown0_vss sig_type=std_logic lab=vss}
C {phase_driver_up.sym} 600 1800 0 0 {name=xup90}
C {devices/lab_pin.sym} 460 1780 0 0 {name=l_xup90_start sig_type=std_logic lab=qb_inverse}
C {devices/lab_pin.sym} 460 1820 0 0 {name=l_xup90_stop sig_type=std_logic lab=ib_inverse}
C {devices/lab_pin.sym} 740 1800 2 0 {name=l_xup90_out sig_type=std_logic lab=up90}
C {devices/lab_pin.sym} 520 1720 0 0 {name=l_xup90_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 1720 0 0 {name=l_xup90_vdd_drive sig_type=std_logic lab=vdd_drive}
C {devices/lab_pin.sym} 600 1880 0 0 {name=l_xup90_vss sig_type=std_logic lab=vss}
C {phase_driver_down.sym} 1200 1800 0 0 {name=xdown90}
C {devices/lab_pin.sym} 1060 1760 0 0 {name=l_xdown90_previous sig_type=std_logic lab=down0_window_b}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l_xdown90_start sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1060 1840 0 0 {name=l_xdown90_stop sig_type=std_logic lab=ib_inverse}
C {devices/lab_pin.sym} 1340 1780 2 0 {name=l_xdown90_out sig_type=std_logic lab=down90}
C {devices/lab_pin.sym} 1340 1820 2 0 {name=l_xdown90_window_b sig_type=std_logic lab=down90_window_b}
C {devices/lab_pin.sym} 1120 1700 0 0 {name=l_xdown90_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 1700 0 0 {name=l_xdown90_vdd_drive sig_type=std_logic lab=vdd_drive}
C {devices/lab_pin.sym} 1200 1900 0 0 {name=l_xdown90_vss sig_type=std_logic lab=vss}
C {phase_driver_up.sym} 1800 1800 0 0 {name=xup180}
C {devices/lab_pin.sym} 1660 1780 0 0 {name=l_xup180_start sig_type=std_logic lab=i_inverse}
C {devices/lab_pin.sym} 1660 1820 0 0 {name=l_xup180_stop sig_type=std_logic lab=qb_inverse}
C {devices/lab_pin.sym} 1940 1800 2 0 {name=l_xup180_out sig_type=std_logic lab=up180}
C {devices/lab_pin.sym} 1720 1720 0 0 {name=l_xup180_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 1720 0 0 {name=l_xup180_vdd_drive sig_type=std_logic lab=vdd_drive}
C {devices/lab_pin.sym} 1800 1880 0 0 {name=l_xup180_vss sig_type=std_logic lab=vss}
C {phase_driver_down.sym} 0 2200 0 0 {name=xdown180}
C {devices/lab_pin.sym} -140 2160 0 0 {name=l_xdown180_previous sig_type=std_logic lab=down90_window_b}
C {devices/lab_pin.sym} -140 2200 0 0 {name=l_xdown180_start sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -140 2240 0 0 {name=l_xdown180_stop sig_type=std_logic lab=qb_inverse}
C {devices/lab_pin.sym} 140 2180 2 0 {name=l_xdown180_out sig_type=std_logic lab=down180}
C {devices/lab_pin.sym} 140 2220 2 0 {name=l_xdown180_window_b sig_type=std_logic lab=down180_window_b}
C {devices/lab_pin.sym} -80 2100 0 0 {name=l_xdown180_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 2100 0 0 {name=l_xdown180_vdd_drive sig_type=std_logic lab=vdd_drive}
C {devices/lab_pin.sym} 0 2300 0 0 {name=l_xdown180_vss sig_type=std_logic lab=vss}
C {phase_driver_up.sym} 600 2200 0 0 {name=xup270}
C {devices/lab_pin.sym} 460 2180 0 0 {name=l_xup270_start sig_type=std_logic lab=q_inverse}
C {devices/lab_pin.sym} 460 2220 0 0 {name=l_xup270_stop sig_type=std_logic lab=i_inverse}
C {devices/lab_pin.sym} 740 2200 2 0 {name=l_xup270_out sig_type=std_logic lab=up270}
C {devices/lab_pin.sym} 520 2120 0 0 {name=l_xup270_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 2120 0 0 {name=l_xup270_vdd_drive sig_type=std_logic lab=vdd_drive}
C {devices/lab_pin.sym} 600 2280 0 0 {name=l_xup270_vss sig_type=std_logic lab=vss}
C {phase_driver_down.sym} 1200 2200 0 0 {name=xdown270}
C {devices/lab_pin.sym} 1060 2160 0 0 {name=l_xdown270_previous sig_type=std_logic lab=down180_window_b}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l_xdown270_start sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1060 2240 0 0 {name=l_xdown270_stop sig_type=std_logic lab=i_inverse}
C {devices/lab_pin.sym} 1340 2180 2 0 {name=l_xdown270_out sig_type=std_logic lab=down270}
C {devices/lab_pin.sym} 1340 2220 2 0 {name=l_xdown270_window_b sig_type=std_logic lab=down270_window_b}
C {devices/lab_pin.sym} 1120 2100 0 0 {name=l_xdown270_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 2100 0 0 {name=l_xdown270_vdd_drive sig_type=std_logic lab=vdd_drive}
C {devices/lab_pin.sym} 1200 2300 0 0 {name=l_xdown270_vss sig_type=std_logic lab=vss}
