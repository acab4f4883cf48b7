v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clock_converter: CML to CMOS, out_p high while in_p is above in_n, out_n its complement} -420 -260 0 0 0.4 0.4 {}
T {A pair on four nmos_mirror units of nbias, 200 uA, lifts the divider's swing to about 0.9 V before the inverters.} -420 -220 0 0 0.3 0.3 {}
T {Each side is coupled through a 4 um cmim into an inverter that 20 kOhm of rppd biases at its own trip point,} -420 -190 0 0 0.3 0.3 {}
T {so the pair's common level and the inverters' trip points never meet. Cross-coupled inverters at two stages hold the sides complementary,} -420 -160 0 0 0.3 0.3 {}
T {which cancels the pair's slower rising edge that each side alone would turn into duty.} -420 -130 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -400 -20 0 0 {name=p4 lab=out_p}
C {devices/opin.sym} -400 20 0 0 {name=p5 lab=out_n}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 100 0 0 {name=p7 lab=vss}
N 20 670 20 630 {lab=tail}
C {devices/lab_pin.sym} 20 630 2 0 {name=l_mtail0_d sig_type=std_logic lab=tail}
N 20 730 20 770 {lab=vss}
C {devices/lab_pin.sym} 20 770 2 0 {name=l_mtail0_s sig_type=std_logic lab=vss}
N -20 700 -60 700 {lab=nbias}
C {devices/lab_pin.sym} -60 700 0 0 {name=l_mtail0_g sig_type=std_logic lab=nbias}
N 20 700 120 700 {lab=vss}
C {devices/lab_pin.sym} 120 700 2 0 {name=l_mtail0_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=Mtail0
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 670 420 630 {lab=tail}
C {devices/lab_pin.sym} 420 630 2 0 {name=l_mtail1_d sig_type=std_logic lab=tail}
N 420 730 420 770 {lab=vss}
C {devices/lab_pin.sym} 420 770 2 0 {name=l_mtail1_s sig_type=std_logic lab=vss}
N 380 700 340 700 {lab=nbias}
C {devices/lab_pin.sym} 340 700 0 0 {name=l_mtail1_g sig_type=std_logic lab=nbias}
N 420 700 520 700 {lab=vss}
C {devices/lab_pin.sym} 520 700 2 0 {name=l_mtail1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=Mtail1
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 670 820 630 {lab=tail}
C {devices/lab_pin.sym} 820 630 2 0 {name=l_mtail2_d sig_type=std_logic lab=tail}
N 820 730 820 770 {lab=vss}
C {devices/lab_pin.sym} 820 770 2 0 {name=l_mtail2_s sig_type=std_logic lab=vss}
N 780 700 740 700 {lab=nbias}
C {devices/lab_pin.sym} 740 700 0 0 {name=l_mtail2_g sig_type=std_logic lab=nbias}
N 820 700 920 700 {lab=vss}
C {devices/lab_pin.sym} 920 700 2 0 {name=l_mtail2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=Mtail2
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 670 1220 630 {lab=tail}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l_mtail3_d sig_type=std_logic lab=tail}
N 1220 730 1220 770 {lab=vss}
C {devices/lab_pin.sym} 1220 770 2 0 {name=l_mtail3_s sig_type=std_logic lab=vss}
N 1180 700 1140 700 {lab=nbias}
C {devices/lab_pin.sym} 1140 700 0 0 {name=l_mtail3_g sig_type=std_logic lab=nbias}
N 1220 700 1320 700 {lab=vss}
C {devices/lab_pin.sym} 1320 700 2 0 {name=l_mtail3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=Mtail3
l=4u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 370 20 330 {lab=amp_n}
C {devices/lab_pin.sym} 20 330 2 0 {name=l_mpair_p_d sig_type=std_logic lab=amp_n}
N 20 430 20 470 {lab=tail}
C {devices/lab_pin.sym} 20 470 2 0 {name=l_mpair_p_s sig_type=std_logic lab=tail}
N -20 400 -60 400 {lab=in_p}
C {devices/lab_pin.sym} -60 400 0 0 {name=l_mpair_p_g sig_type=std_logic lab=in_p}
N 20 400 120 400 {lab=vss}
C {devices/lab_pin.sym} 120 400 2 0 {name=l_mpair_p_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mpair_p
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 370 420 330 {lab=amp_p}
C {devices/lab_pin.sym} 420 330 2 0 {name=l_mpair_n_d sig_type=std_logic lab=amp_p}
N 420 430 420 470 {lab=tail}
C {devices/lab_pin.sym} 420 470 2 0 {name=l_mpair_n_s sig_type=std_logic lab=tail}
N 380 400 340 400 {lab=in_n}
C {devices/lab_pin.sym} 340 400 0 0 {name=l_mpair_n_g sig_type=std_logic lab=in_n}
N 420 400 520 400 {lab=vss}
C {devices/lab_pin.sym} 520 400 2 0 {name=l_mpair_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=Mpair_n
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Rload_p
w=0.5e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 800 370 800 330 {lab=vdd}
C {devices/lab_pin.sym} 800 330 2 0 {name=l_rload_p_p sig_type=std_logic lab=vdd}
N 800 430 800 470 {lab=amp_p}
C {devices/lab_pin.sym} 800 470 2 0 {name=l_rload_p_m sig_type=std_logic lab=amp_p}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=Rload_n
w=0.5e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1000 370 1000 330 {lab=vdd}
C {devices/lab_pin.sym} 1000 330 2 0 {name=l_rload_n_p sig_type=std_logic lab=vdd}
N 1000 430 1000 470 {lab=amp_n}
C {devices/lab_pin.sym} 1000 470 2 0 {name=l_rload_n_m sig_type=std_logic lab=amp_n}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=Ccouple_p
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
N 1200 370 1200 330 {lab=amp_p}
C {devices/lab_pin.sym} 1200 330 2 0 {name=l_ccouple_p_top sig_type=std_logic lab=amp_p}
N 1200 430 1200 470 {lab=gain_in_p}
C {devices/lab_pin.sym} 1200 470 2 0 {name=l_ccouple_p_bottom sig_type=std_logic lab=gain_in_p}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=Rtrip_p
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1600 370 1600 330 {lab=gain_in_p}
C {devices/lab_pin.sym} 1600 330 2 0 {name=l_rtrip_p_p sig_type=std_logic lab=gain_in_p}
N 1600 430 1600 470 {lab=gain_out_p}
C {devices/lab_pin.sym} 1600 470 2 0 {name=l_rtrip_p_m sig_type=std_logic lab=gain_out_p}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=Ccouple_n
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=X
}
N 1400 370 1400 330 {lab=amp_n}
C {devices/lab_pin.sym} 1400 330 2 0 {name=l_ccouple_n_top sig_type=std_logic lab=amp_n}
N 1400 430 1400 470 {lab=gain_in_n}
C {devices/lab_pin.sym} 1400 470 2 0 {name=l_ccouple_n_bottom sig_type=std_logic lab=gain_in_n}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=Rtrip_n
w=0.5e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1800 370 1800 330 {lab=gain_in_n}
C {devices/lab_pin.sym} 1800 330 2 0 {name=l_rtrip_n_p sig_type=std_logic lab=gain_in_n}
N 1800 430 1800 470 {lab=gain_out_n}
C {devices/lab_pin.sym} 1800 470 2 0 {name=l_rtrip_n_m sig_type=std_logic lab=gain_out_n}
N 20 1070 20 1030 {lab=gain_out_p}
C {devices/lab_pin.sym} 20 1030 2 0 {name=l_mgain_p_p_d sig_type=std_logic lab=gain_out_p}
N 20 1130 20 1170 {lab=vdd}
C {devices/lab_pin.sym} 20 1170 2 0 {name=l_mgain_p_p_s sig_type=std_logic lab=vdd}
N -20 1100 -60 1100 {lab=gain_in_p}
C {devices/lab_pin.sym} -60 1100 0 0 {name=l_mgain_p_p_g sig_type=std_logic lab=gain_in_p}
N 20 1100 120 1100 {lab=vdd}
C {devices/lab_pin.sym} 120 1100 2 0 {name=l_mgain_p_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Mgain_p_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1270 20 1230 {lab=gain_out_p}
C {devices/lab_pin.sym} 20 1230 2 0 {name=l_mgain_p_n_d sig_type=std_logic lab=gain_out_p}
N 20 1330 20 1370 {lab=vss}
C {devices/lab_pin.sym} 20 1370 2 0 {name=l_mgain_p_n_s sig_type=std_logic lab=vss}
N -20 1300 -60 1300 {lab=gain_in_p}
C {devices/lab_pin.sym} -60 1300 0 0 {name=l_mgain_p_n_g sig_type=std_logic lab=gain_in_p}
N 20 1300 120 1300 {lab=vss}
C {devices/lab_pin.sym} 120 1300 2 0 {name=l_mgain_p_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mgain_p_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 1070 420 1030 {lab=gain_out_n}
C {devices/lab_pin.sym} 420 1030 2 0 {name=l_mgain_n_p_d sig_type=std_logic lab=gain_out_n}
N 420 1130 420 1170 {lab=vdd}
C {devices/lab_pin.sym} 420 1170 2 0 {name=l_mgain_n_p_s sig_type=std_logic lab=vdd}
N 380 1100 340 1100 {lab=gain_in_n}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l_mgain_n_p_g sig_type=std_logic lab=gain_in_n}
N 420 1100 520 1100 {lab=vdd}
C {devices/lab_pin.sym} 520 1100 2 0 {name=l_mgain_n_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=Mgain_n_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 1270 420 1230 {lab=gain_out_n}
C {devices/lab_pin.sym} 420 1230 2 0 {name=l_mgain_n_n_d sig_type=std_logic lab=gain_out_n}
N 420 1330 420 1370 {lab=vss}
C {devices/lab_pin.sym} 420 1370 2 0 {name=l_mgain_n_n_s sig_type=std_logic lab=vss}
N 380 1300 340 1300 {lab=gain_in_n}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l_mgain_n_n_g sig_type=std_logic lab=gain_in_n}
N 420 1300 520 1300 {lab=vss}
C {devices/lab_pin.sym} 520 1300 2 0 {name=l_mgain_n_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=Mgain_n_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 1070 820 1030 {lab=gain_out_n}
C {devices/lab_pin.sym} 820 1030 2 0 {name=l_mcross_gain_p_p_d sig_type=std_logic lab=gain_out_n}
N 820 1130 820 1170 {lab=vdd}
C {devices/lab_pin.sym} 820 1170 2 0 {name=l_mcross_gain_p_p_s sig_type=std_logic lab=vdd}
N 780 1100 740 1100 {lab=gain_out_p}
C {devices/lab_pin.sym} 740 1100 0 0 {name=l_mcross_gain_p_p_g sig_type=std_logic lab=gain_out_p}
N 820 1100 920 1100 {lab=vdd}
C {devices/lab_pin.sym} 920 1100 2 0 {name=l_mcross_gain_p_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=Mcross_gain_p_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 1270 820 1230 {lab=gain_out_n}
C {devices/lab_pin.sym} 820 1230 2 0 {name=l_mcross_gain_p_n_d sig_type=std_logic lab=gain_out_n}
N 820 1330 820 1370 {lab=vss}
C {devices/lab_pin.sym} 820 1370 2 0 {name=l_mcross_gain_p_n_s sig_type=std_logic lab=vss}
N 780 1300 740 1300 {lab=gain_out_p}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l_mcross_gain_p_n_g sig_type=std_logic lab=gain_out_p}
N 820 1300 920 1300 {lab=vss}
C {devices/lab_pin.sym} 920 1300 2 0 {name=l_mcross_gain_p_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=Mcross_gain_p_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 1070 1220 1030 {lab=gain_out_p}
C {devices/lab_pin.sym} 1220 1030 2 0 {name=l_mcross_gain_n_p_d sig_type=std_logic lab=gain_out_p}
N 1220 1130 1220 1170 {lab=vdd}
C {devices/lab_pin.sym} 1220 1170 2 0 {name=l_mcross_gain_n_p_s sig_type=std_logic lab=vdd}
N 1180 1100 1140 1100 {lab=gain_out_n}
C {devices/lab_pin.sym} 1140 1100 0 0 {name=l_mcross_gain_n_p_g sig_type=std_logic lab=gain_out_n}
N 1220 1100 1320 1100 {lab=vdd}
C {devices/lab_pin.sym} 1320 1100 2 0 {name=l_mcross_gain_n_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=Mcross_gain_n_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 1270 1220 1230 {lab=gain_out_p}
C {devices/lab_pin.sym} 1220 1230 2 0 {name=l_mcross_gain_n_n_d sig_type=std_logic lab=gain_out_p}
N 1220 1330 1220 1370 {lab=vss}
C {devices/lab_pin.sym} 1220 1370 2 0 {name=l_mcross_gain_n_n_s sig_type=std_logic lab=vss}
N 1180 1300 1140 1300 {lab=gain_out_n}
C {devices/lab_pin.sym} 1140 1300 0 0 {name=l_mcross_gain_n_n_g sig_type=std_logic lab=gain_out_n}
N 1220 1300 1320 1300 {lab=vss}
C {devices/lab_pin.sym} 1320 1300 2 0 {name=l_mcross_gain_n_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=Mcross_gain_n_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1670 20 1630 {lab=square_p}
C {devices/lab_pin.sym} 20 1630 2 0 {name=l_msquare_p_p_d sig_type=std_logic lab=square_p}
N 20 1730 20 1770 {lab=vdd}
C {devices/lab_pin.sym} 20 1770 2 0 {name=l_msquare_p_p_s sig_type=std_logic lab=vdd}
N -20 1700 -60 1700 {lab=gain_out_p}
C {devices/lab_pin.sym} -60 1700 0 0 {name=l_msquare_p_p_g sig_type=std_logic lab=gain_out_p}
N 20 1700 120 1700 {lab=vdd}
C {devices/lab_pin.sym} 120 1700 2 0 {name=l_msquare_p_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=Msquare_p_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1870 20 1830 {lab=square_p}
C {devices/lab_pin.sym} 20 1830 2 0 {name=l_msquare_p_n_d sig_type=std_logic lab=square_p}
N 20 1930 20 1970 {lab=vss}
C {devices/lab_pin.sym} 20 1970 2 0 {name=l_msquare_p_n_s sig_type=std_logic lab=vss}
N -20 1900 -60 1900 {lab=gain_out_p}
C {devices/lab_pin.sym} -60 1900 0 0 {name=l_msquare_p_n_g sig_type=std_logic lab=gain_out_p}
N 20 1900 120 1900 {lab=vss}
C {devices/lab_pin.sym} 120 1900 2 0 {name=l_msquare_p_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1900 0 0 {name=Msquare_p_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 1670 420 1630 {lab=square_n}
C {devices/lab_pin.sym} 420 1630 2 0 {name=l_msquare_n_p_d sig_type=std_logic lab=square_n}
N 420 1730 420 1770 {lab=vdd}
C {devices/lab_pin.sym} 420 1770 2 0 {name=l_msquare_n_p_s sig_type=std_logic lab=vdd}
N 380 1700 340 1700 {lab=gain_out_n}
C {devices/lab_pin.sym} 340 1700 0 0 {name=l_msquare_n_p_g sig_type=std_logic lab=gain_out_n}
N 420 1700 520 1700 {lab=vdd}
C {devices/lab_pin.sym} 520 1700 2 0 {name=l_msquare_n_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1700 0 0 {name=Msquare_n_p
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 1870 420 1830 {lab=square_n}
C {devices/lab_pin.sym} 420 1830 2 0 {name=l_msquare_n_n_d sig_type=std_logic lab=square_n}
N 420 1930 420 1970 {lab=vss}
C {devices/lab_pin.sym} 420 1970 2 0 {name=l_msquare_n_n_s sig_type=std_logic lab=vss}
N 380 1900 340 1900 {lab=gain_out_n}
C {devices/lab_pin.sym} 340 1900 0 0 {name=l_msquare_n_n_g sig_type=std_logic lab=gain_out_n}
N 420 1900 520 1900 {lab=vss}
C {devices/lab_pin.sym} 520 1900 2 0 {name=l_msquare_n_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=Msquare_n_n
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 1670 820 1630 {lab=square_n}
C {devices/lab_pin.sym} 820 1630 2 0 {name=l_mcross_square_p_p_d sig_type=std_logic lab=square_n}
N 820 1730 820 1770 {lab=vdd}
C {devices/lab_pin.sym} 820 1770 2 0 {name=l_mcross_square_p_p_s sig_type=std_logic lab=vdd}
N 780 1700 740 1700 {lab=square_p}
C {devices/lab_pin.sym} 740 1700 0 0 {name=l_mcross_square_p_p_g sig_type=std_logic lab=square_p}
N 820 1700 920 1700 {lab=vdd}
C {devices/lab_pin.sym} 920 1700 2 0 {name=l_mcross_square_p_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1700 0 0 {name=Mcross_square_p_p
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 1870 820 1830 {lab=square_n}
C {devices/lab_pin.sym} 820 1830 2 0 {name=l_mcross_square_p_n_d sig_type=std_logic lab=square_n}
N 820 1930 820 1970 {lab=vss}
C {devices/lab_pin.sym} 820 1970 2 0 {name=l_mcross_square_p_n_s sig_type=std_logic lab=vss}
N 780 1900 740 1900 {lab=square_p}
C {devices/lab_pin.sym} 740 1900 0 0 {name=l_mcross_square_p_n_g sig_type=std_logic lab=square_p}
N 820 1900 920 1900 {lab=vss}
C {devices/lab_pin.sym} 920 1900 2 0 {name=l_mcross_square_p_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=Mcross_square_p_n
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 1670 1220 1630 {lab=square_p}
C {devices/lab_pin.sym} 1220 1630 2 0 {name=l_mcross_square_n_p_d sig_type=std_logic lab=square_p}
N 1220 1730 1220 1770 {lab=vdd}
C {devices/lab_pin.sym} 1220 1770 2 0 {name=l_mcross_square_n_p_s sig_type=std_logic lab=vdd}
N 1180 1700 1140 1700 {lab=square_n}
C {devices/lab_pin.sym} 1140 1700 0 0 {name=l_mcross_square_n_p_g sig_type=std_logic lab=square_n}
N 1220 1700 1320 1700 {lab=vdd}
C {devices/lab_pin.sym} 1320 1700 2 0 {name=l_mcross_square_n_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1700 0 0 {name=Mcross_square_n_p
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 1870 1220 1830 {lab=square_p}
C {devices/lab_pin.sym} 1220 1830 2 0 {name=l_mcross_square_n_n_d sig_type=std_logic lab=square_p}
N 1220 1930 1220 1970 {lab=vss}
C {devices/lab_pin.sym} 1220 1970 2 0 {name=l_mcross_square_n_n_s sig_type=std_logic lab=vss}
N 1180 1900 1140 1900 {lab=square_n}
C {devices/lab_pin.sym} 1140 1900 0 0 {name=l_mcross_square_n_n_g sig_type=std_logic lab=square_n}
N 1220 1900 1320 1900 {lab=vss}
C {devices/lab_pin.sym} 1320 1900 2 0 {name=l_mcross_square_n_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1900 0 0 {name=Mcross_square_n_n
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 2270 20 2230 {lab=drive_p}
C {devices/lab_pin.sym} 20 2230 2 0 {name=l_mdrive_p_p_d sig_type=std_logic lab=drive_p}
N 20 2330 20 2370 {lab=vdd}
C {devices/lab_pin.sym} 20 2370 2 0 {name=l_mdrive_p_p_s sig_type=std_logic lab=vdd}
N -20 2300 -60 2300 {lab=square_p}
C {devices/lab_pin.sym} -60 2300 0 0 {name=l_mdrive_p_p_g sig_type=std_logic lab=square_p}
N 20 2300 120 2300 {lab=vdd}
C {devices/lab_pin.sym} 120 2300 2 0 {name=l_mdrive_p_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=Mdrive_p_p
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 2470 20 2430 {lab=drive_p}
C {devices/lab_pin.sym} 20 2430 2 0 {name=l_mdrive_p_n_d sig_type=std_logic lab=drive_p}
N 20 2530 20 2570 {lab=vss}
C {devices/lab_pin.sym} 20 2570 2 0 {name=l_mdrive_p_n_s sig_type=std_logic lab=vss}
N -20 2500 -60 2500 {lab=square_p}
C {devices/lab_pin.sym} -60 2500 0 0 {name=l_mdrive_p_n_g sig_type=std_logic lab=square_p}
N 20 2500 120 2500 {lab=vss}
C {devices/lab_pin.sym} 120 2500 2 0 {name=l_mdrive_p_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=Mdrive_p_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 420 2270 420 2230 {lab=drive_n}
C {devices/lab_pin.sym} 420 2230 2 0 {name=l_mdrive_n_p_d sig_type=std_logic lab=drive_n}
N 420 2330 420 2370 {lab=vdd}
C {devices/lab_pin.sym} 420 2370 2 0 {name=l_mdrive_n_p_s sig_type=std_logic lab=vdd}
N 380 2300 340 2300 {lab=square_n}
C {devices/lab_pin.sym} 340 2300 0 0 {name=l_mdrive_n_p_g sig_type=std_logic lab=square_n}
N 420 2300 520 2300 {lab=vdd}
C {devices/lab_pin.sym} 520 2300 2 0 {name=l_mdrive_n_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2300 0 0 {name=Mdrive_n_p
l=0.13u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 420 2470 420 2430 {lab=drive_n}
C {devices/lab_pin.sym} 420 2430 2 0 {name=l_mdrive_n_n_d sig_type=std_logic lab=drive_n}
N 420 2530 420 2570 {lab=vss}
C {devices/lab_pin.sym} 420 2570 2 0 {name=l_mdrive_n_n_s sig_type=std_logic lab=vss}
N 380 2500 340 2500 {lab=square_n}
C {devices/lab_pin.sym} 340 2500 0 0 {name=l_mdrive_n_n_g sig_type=std_logic lab=square_n}
N 420 2500 520 2500 {lab=vss}
C {devices/lab_pin.sym} 520 2500 2 0 {name=l_mdrive_n_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2500 0 0 {name=Mdrive_n_n
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 820 2270 820 2230 {lab=out_p}
C {devices/lab_pin.sym} 820 2230 2 0 {name=l_mout_p_p_d sig_type=std_logic lab=out_p}
N 820 2330 820 2370 {lab=vdd}
C {devices/lab_pin.sym} 820 2370 2 0 {name=l_mout_p_p_s sig_type=std_logic lab=vdd}
N 780 2300 740 2300 {lab=drive_p}
C {devices/lab_pin.sym} 740 2300 0 0 {name=l_mout_p_p_g sig_type=std_logic lab=drive_p}
N 820 2300 920 2300 {lab=vdd}
C {devices/lab_pin.sym} 920 2300 2 0 {name=l_mout_p_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2300 0 0 {name=Mout_p_p
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 820 2470 820 2430 {lab=out_p}
C {devices/lab_pin.sym} 820 2430 2 0 {name=l_mout_p_n_d sig_type=std_logic lab=out_p}
N 820 2530 820 2570 {lab=vss}
C {devices/lab_pin.sym} 820 2570 2 0 {name=l_mout_p_n_s sig_type=std_logic lab=vss}
N 780 2500 740 2500 {lab=drive_p}
C {devices/lab_pin.sym} 740 2500 0 0 {name=l_mout_p_n_g sig_type=std_logic lab=drive_p}
N 820 2500 920 2500 {lab=vss}
C {devices/lab_pin.sym} 920 2500 2 0 {name=l_mout_p_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2500 0 0 {name=Mout_p_n
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1220 2270 1220 2230 {lab=out_n}
C {devices/lab_pin.sym} 1220 2230 2 0 {name=l_mout_n_p_d sig_type=std_logic lab=out_n}
N 1220 2330 1220 2370 {lab=vdd}
C {devices/lab_pin.sym} 1220 2370 2 0 {name=l_mout_n_p_s sig_type=std_logic lab=vdd}
N 1180 2300 1140 2300 {lab=drive_n}
C {devices/lab_pin.sym} 1140 2300 0 0 {name=l_mout_n_p_g sig_type=std_logic lab=drive_n}
N 1220 2300 1320 2300 {lab=vdd}
C {devices/lab_pin.sym} 1320 2300 2 0 {name=l_mout_n_p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2300 0 0 {name=Mout_n_p
l=0.13u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1220 2470 1220 2430 {lab=out_n}
C {devices/lab_pin.sym} 1220 2430 2 0 {name=l_mout_n_n_d sig_type=std_logic lab=out_n}
N 1220 2530 1220 2570 {lab=vss}
C {devices/lab_pin.sym} 1220 2570 2 0 {name=l_mout_n_n_s sig_type=std_logic lab=vss}
N 1180 2500 1140 2500 {lab=drive_n}
C {devices/lab_pin.sym} 1140 2500 0 0 {name=l_mout_n_n_g sig_type=std_logic lab=drive_n}
N 1220 2500 1320 2500 {lab=vss}
C {devices/lab_pin.sym} 1320 2500 2 0 {name=l_mout_n_n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2500 0 0 {name=Mout_n_n
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
