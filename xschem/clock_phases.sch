v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clock_phases: the eight mixer phases from the divider's quadrature outputs} -420 -260 0 0 0.4 0.4 {}
T {Each up-conversion window is meant to start on the rising output of one converter and end on the rising output of the next.} -420 -220 0 0 0.3 0.3 {}
T {The converters' duty cycle still sets the start at tt and the end at slow_hot (design note, Clock path). Each down-conversion window is the part of an} -420 -190 0 0 0.3 0.3 {}
T {up-conversion window that its neighbours leave free. ibias is the gate of the nmos_mirror's reference,} -420 -160 0 0 0.3 0.3 {}
T {which also biases the converters' tails, and divider_bias is the mirror's 1:4 output for the divider.} -420 -130 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=i_p}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=i_n}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=q_p}
C {devices/ipin.sym} -400 -20 0 0 {name=p4 lab=q_n}
C {devices/ipin.sym} -400 20 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=divider_bias}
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
C {nmos_mirror.sym} 0 600 0 0 {name=xbias}
C {devices/lab_pin.sym} -100 580 0 0 {name=l_xbias_ibias sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 100 580 2 0 {name=l_xbias_divider_bias sig_type=std_logic lab=divider_bias}
C {devices/lab_pin.sym} 0 680 2 0 {name=l_xbias_vss sig_type=std_logic lab=vss}
C {level_converter.sym} 0 1000 0 0 {name=xconvert_i}
C {devices/lab_pin.sym} -120 960 0 0 {name=l_xconvert_i_i_p sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} -120 1000 0 0 {name=l_xconvert_i_i_n sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} -120 1040 0 0 {name=l_xconvert_i_ibias sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 120 960 2 0 {name=l_xconvert_i_i sig_type=std_logic lab=i}
C {devices/lab_pin.sym} -60 1100 0 0 {name=l_xconvert_i_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 900 0 0 {name=l_xconvert_i_vdd sig_type=std_logic lab=vdd}
C {phase_buffer.sym} 0 1400 0 0 {name=xbuffer_i}
C {devices/lab_pin.sym} -120 1380 0 0 {name=l_xbuffer_i_i sig_type=std_logic lab=i}
C {devices/lab_pin.sym} 120 1380 2 0 {name=l_xbuffer_i_i_prompt sig_type=std_logic lab=i_prompt}
C {devices/lab_pin.sym} 120 1420 2 0 {name=l_xbuffer_i_i_late sig_type=std_logic lab=i_late}
C {devices/lab_pin.sym} -60 1480 0 0 {name=l_xbuffer_i_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 1320 0 0 {name=l_xbuffer_i_vdd sig_type=std_logic lab=vdd}
C {phase_driver_up.sym} 0 1800 0 0 {name=xup0}
C {devices/lab_pin.sym} -140 1780 0 0 {name=l_xup0_i_prompt sig_type=std_logic lab=i_prompt}
C {devices/lab_pin.sym} -140 1820 0 0 {name=l_xup0_q_late sig_type=std_logic lab=q_late}
C {devices/lab_pin.sym} 140 1780 2 0 {name=l_xup0_up0 sig_type=std_logic lab=up0}
C {devices/lab_pin.sym} 140 1820 2 0 {name=l_xup0_up0_b sig_type=std_logic lab=up0_b}
C {devices/lab_pin.sym} -80 1880 0 0 {name=l_xup0_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 1720 0 0 {name=l_xup0_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 1720 0 0 {name=l_xup0_vdd_drive sig_type=std_logic lab=vdd_drive}
C {phase_driver_down.sym} 0 2200 0 0 {name=xdown0}
C {devices/lab_pin.sym} -140 2160 0 0 {name=l_xdown0_up270_b sig_type=std_logic lab=up270_b}
C {devices/lab_pin.sym} -140 2200 0 0 {name=l_xdown0_up90_b sig_type=std_logic lab=up90_b}
C {devices/lab_pin.sym} -140 2240 0 0 {name=l_xdown0_up180_b sig_type=std_logic lab=up180_b}
C {devices/lab_pin.sym} 140 2160 2 0 {name=l_xdown0_down0 sig_type=std_logic lab=down0}
C {devices/lab_pin.sym} -80 2300 0 0 {name=l_xdown0_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 2100 0 0 {name=l_xdown0_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 2100 0 0 {name=l_xdown0_vdd_drive sig_type=std_logic lab=vdd_drive}
C {level_converter.sym} 600 1000 0 0 {name=xconvert_q}
C {devices/lab_pin.sym} 480 960 0 0 {name=l_xconvert_q_q_p sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 480 1000 0 0 {name=l_xconvert_q_q_n sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l_xconvert_q_ibias sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 720 960 2 0 {name=l_xconvert_q_q sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l_xconvert_q_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 900 0 0 {name=l_xconvert_q_vdd sig_type=std_logic lab=vdd}
C {phase_buffer.sym} 600 1400 0 0 {name=xbuffer_q}
C {devices/lab_pin.sym} 480 1380 0 0 {name=l_xbuffer_q_q sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 720 1380 2 0 {name=l_xbuffer_q_q_prompt sig_type=std_logic lab=q_prompt}
C {devices/lab_pin.sym} 720 1420 2 0 {name=l_xbuffer_q_q_late sig_type=std_logic lab=q_late}
C {devices/lab_pin.sym} 540 1480 0 0 {name=l_xbuffer_q_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 1320 0 0 {name=l_xbuffer_q_vdd sig_type=std_logic lab=vdd}
C {phase_driver_up.sym} 600 1800 0 0 {name=xup90}
C {devices/lab_pin.sym} 460 1780 0 0 {name=l_xup90_q_prompt sig_type=std_logic lab=q_prompt}
C {devices/lab_pin.sym} 460 1820 0 0 {name=l_xup90_ib_late sig_type=std_logic lab=ib_late}
C {devices/lab_pin.sym} 740 1780 2 0 {name=l_xup90_up90 sig_type=std_logic lab=up90}
C {devices/lab_pin.sym} 740 1820 2 0 {name=l_xup90_up90_b sig_type=std_logic lab=up90_b}
C {devices/lab_pin.sym} 520 1880 0 0 {name=l_xup90_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 1720 0 0 {name=l_xup90_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 1720 0 0 {name=l_xup90_vdd_drive sig_type=std_logic lab=vdd_drive}
C {phase_driver_down.sym} 600 2200 0 0 {name=xdown90}
C {devices/lab_pin.sym} 460 2160 0 0 {name=l_xdown90_up0_b sig_type=std_logic lab=up0_b}
C {devices/lab_pin.sym} 460 2200 0 0 {name=l_xdown90_up180_b sig_type=std_logic lab=up180_b}
C {devices/lab_pin.sym} 460 2240 0 0 {name=l_xdown90_up270_b sig_type=std_logic lab=up270_b}
C {devices/lab_pin.sym} 740 2160 2 0 {name=l_xdown90_down90 sig_type=std_logic lab=down90}
C {devices/lab_pin.sym} 520 2300 0 0 {name=l_xdown90_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l_xdown90_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 2100 0 0 {name=l_xdown90_vdd_drive sig_type=std_logic lab=vdd_drive}
C {level_converter.sym} 1200 1000 0 0 {name=xconvert_ib}
C {devices/lab_pin.sym} 1080 960 0 0 {name=l_xconvert_ib_i_n sig_type=std_logic lab=i_n}
C {devices/lab_pin.sym} 1080 1000 0 0 {name=l_xconvert_ib_i_p sig_type=std_logic lab=i_p}
C {devices/lab_pin.sym} 1080 1040 0 0 {name=l_xconvert_ib_ibias sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 960 2 0 {name=l_xconvert_ib_ib sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l_xconvert_ib_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 900 0 0 {name=l_xconvert_ib_vdd sig_type=std_logic lab=vdd}
C {phase_buffer.sym} 1200 1400 0 0 {name=xbuffer_ib}
C {devices/lab_pin.sym} 1080 1380 0 0 {name=l_xbuffer_ib_ib sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1320 1380 2 0 {name=l_xbuffer_ib_ib_prompt sig_type=std_logic lab=ib_prompt}
C {devices/lab_pin.sym} 1320 1420 2 0 {name=l_xbuffer_ib_ib_late sig_type=std_logic lab=ib_late}
C {devices/lab_pin.sym} 1140 1480 0 0 {name=l_xbuffer_ib_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 1320 0 0 {name=l_xbuffer_ib_vdd sig_type=std_logic lab=vdd}
C {phase_driver_up.sym} 1200 1800 0 0 {name=xup180}
C {devices/lab_pin.sym} 1060 1780 0 0 {name=l_xup180_ib_prompt sig_type=std_logic lab=ib_prompt}
C {devices/lab_pin.sym} 1060 1820 0 0 {name=l_xup180_qb_late sig_type=std_logic lab=qb_late}
C {devices/lab_pin.sym} 1340 1780 2 0 {name=l_xup180_up180 sig_type=std_logic lab=up180}
C {devices/lab_pin.sym} 1340 1820 2 0 {name=l_xup180_up180_b sig_type=std_logic lab=up180_b}
C {devices/lab_pin.sym} 1120 1880 0 0 {name=l_xup180_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 1720 0 0 {name=l_xup180_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 1720 0 0 {name=l_xup180_vdd_drive sig_type=std_logic lab=vdd_drive}
C {phase_driver_down.sym} 1200 2200 0 0 {name=xdown180}
C {devices/lab_pin.sym} 1060 2160 0 0 {name=l_xdown180_up90_b sig_type=std_logic lab=up90_b}
C {devices/lab_pin.sym} 1060 2200 0 0 {name=l_xdown180_up270_b sig_type=std_logic lab=up270_b}
C {devices/lab_pin.sym} 1060 2240 0 0 {name=l_xdown180_up0_b sig_type=std_logic lab=up0_b}
C {devices/lab_pin.sym} 1340 2160 2 0 {name=l_xdown180_down180 sig_type=std_logic lab=down180}
C {devices/lab_pin.sym} 1120 2300 0 0 {name=l_xdown180_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 2100 0 0 {name=l_xdown180_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 2100 0 0 {name=l_xdown180_vdd_drive sig_type=std_logic lab=vdd_drive}
C {level_converter.sym} 1800 1000 0 0 {name=xconvert_qb}
C {devices/lab_pin.sym} 1680 960 0 0 {name=l_xconvert_qb_q_n sig_type=std_logic lab=q_n}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l_xconvert_qb_q_p sig_type=std_logic lab=q_p}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l_xconvert_qb_ibias sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1920 960 2 0 {name=l_xconvert_qb_qb sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1740 1100 0 0 {name=l_xconvert_qb_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 900 0 0 {name=l_xconvert_qb_vdd sig_type=std_logic lab=vdd}
C {phase_buffer.sym} 1800 1400 0 0 {name=xbuffer_qb}
C {devices/lab_pin.sym} 1680 1380 0 0 {name=l_xbuffer_qb_qb sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1920 1380 2 0 {name=l_xbuffer_qb_qb_prompt sig_type=std_logic lab=qb_prompt}
C {devices/lab_pin.sym} 1920 1420 2 0 {name=l_xbuffer_qb_qb_late sig_type=std_logic lab=qb_late}
C {devices/lab_pin.sym} 1740 1480 0 0 {name=l_xbuffer_qb_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 1320 0 0 {name=l_xbuffer_qb_vdd sig_type=std_logic lab=vdd}
C {phase_driver_up.sym} 1800 1800 0 0 {name=xup270}
C {devices/lab_pin.sym} 1660 1780 0 0 {name=l_xup270_qb_prompt sig_type=std_logic lab=qb_prompt}
C {devices/lab_pin.sym} 1660 1820 0 0 {name=l_xup270_i_late sig_type=std_logic lab=i_late}
C {devices/lab_pin.sym} 1940 1780 2 0 {name=l_xup270_up270 sig_type=std_logic lab=up270}
C {devices/lab_pin.sym} 1940 1820 2 0 {name=l_xup270_up270_b sig_type=std_logic lab=up270_b}
C {devices/lab_pin.sym} 1720 1880 0 0 {name=l_xup270_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 1720 0 0 {name=l_xup270_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 1720 0 0 {name=l_xup270_vdd_drive sig_type=std_logic lab=vdd_drive}
C {phase_driver_down.sym} 1800 2200 0 0 {name=xdown270}
C {devices/lab_pin.sym} 1660 2160 0 0 {name=l_xdown270_up180_b sig_type=std_logic lab=up180_b}
C {devices/lab_pin.sym} 1660 2200 0 0 {name=l_xdown270_up0_b sig_type=std_logic lab=up0_b}
C {devices/lab_pin.sym} 1660 2240 0 0 {name=l_xdown270_up90_b sig_type=std_logic lab=up90_b}
C {devices/lab_pin.sym} 1940 2160 2 0 {name=l_xdown270_down270 sig_type=std_logic lab=down270}
C {devices/lab_pin.sym} 1720 2300 0 0 {name=l_xdown270_vss sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 2100 0 0 {name=l_xdown270_vdd sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 2100 0 0 {name=l_xdown270_vdd_drive sig_type=std_logic lab=vdd_drive}
