On-resistance of one straight switch of sign_cell with its rppd, odd and even code
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../build/netlist/sign_cell.spice
.param vdd=1.2

xdut bb_p bb_n path_p path_n a0 a1 b0 b1 0 sign_cell

* crossed switches off
vb0 b0 0 0
vb1 b1 0 0

* segment 0 alone on for odd codes, segment 1 alone for even codes
va0 a0 0 {vdd}
va1 a1 0 0

* 10 mV across straight_p0 or straight_p1 and its rppd, read at path_p
* Its other switches, crossed_n0 and crossed_n1, are off with bb_n at the same 0 V.
vbb_p bb_p 0 10m
vpath_p path_p 0 0
vbb_n bb_n 0 0
vpath_n path_n 0 0

.control
set num_threads=1
op
let odd_ohm = (v(bb_p) - v(path_p)) / i(vpath_p)
print odd_ohm
let supply = v(a0)
alter va0 dc = 0
alter va1 dc = $&supply
op
let even_ohm = (v(bb_p) - v(path_p)) / i(vpath_p)
print even_ohm
.endc

.end
