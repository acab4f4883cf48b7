Capacitance across bb_p and bb_n of delay_bank for each code, and the resistance of each bit's switch
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../build/netlist/delay_bank.spice
.param vdd=1.2

* One bank per code, bb_p driven and the current into bb_n read through 0 V. Capacitance from
* bb_p to vss carries no current into bb_n, so it does not count.
vdrive drive 0 dc 0 ac 1
von on 0 {vdd}
xcode0 drive bottom0 0 0 0 0 delay_bank
vcode0 bottom0 0 0
xcode1 drive bottom1 on 0 0 0 delay_bank
vcode1 bottom1 0 0
xcode2 drive bottom2 0 on 0 0 delay_bank
vcode2 bottom2 0 0
xcode3 drive bottom3 on on 0 0 delay_bank
vcode3 bottom3 0 0
xcode4 drive bottom4 0 0 on 0 delay_bank
vcode4 bottom4 0 0
xcode5 drive bottom5 on 0 on 0 delay_bank
vcode5 bottom5 0 0
xcode6 drive bottom6 0 on on 0 delay_bank
vcode6 bottom6 0 0
xcode7 drive bottom7 on on on 0 delay_bank
vcode7 bottom7 0 0

* 1 MHz for the capacitance and 100 MHz for the switches, which the post script reads from bank.txt
.control
set num_threads=1
ac dec 1 1meg 100meg
let code0_re = real(i(vcode0))
let code0_im = imag(i(vcode0))
let code1_re = real(i(vcode1))
let code1_im = imag(i(vcode1))
let code2_re = real(i(vcode2))
let code2_im = imag(i(vcode2))
let code3_re = real(i(vcode3))
let code3_im = imag(i(vcode3))
let code4_re = real(i(vcode4))
let code4_im = imag(i(vcode4))
let code5_re = real(i(vcode5))
let code5_im = imag(i(vcode5))
let code6_re = real(i(vcode6))
let code6_im = imag(i(vcode6))
let code7_re = real(i(vcode7))
let code7_im = imag(i(vcode7))
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata bank.txt code0_re code0_im code1_re code1_im code2_re code2_im code3_re code3_im code4_re code4_im code5_re code5_im code6_re code6_im code7_re code7_im
.endc

.end
