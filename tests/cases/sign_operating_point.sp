Operating point of straight_p0 and straight_p1 with no voltage across them
* It runs beside benches/sign.sp and includes the same netlist.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../build/netlist/sign_cell.spice
.param vdd=1.2

xdut bb_p bb_n path_p path_n a0 a1 b0 b1 0 sign_cell

* straight switches of both segments on, 0 V across
va0 a0 0 {vdd}
va1 a1 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vbb_p bb_p 0 0
vpath_p path_p 0 0
vbb_n bb_n 0 0
vpath_n path_n 0 0

.control
set num_threads=1
op
let odd_gds_siemens = @n.xdut.xmstraight_p0.nsg13_lv_nmos[gds]
let odd_vgt_volt = @n.xdut.xmstraight_p0.nsg13_lv_nmos[vgt]
let even_gds_siemens = @n.xdut.xmstraight_p1.nsg13_lv_nmos[gds]
let even_vgt_volt = @n.xdut.xmstraight_p1.nsg13_lv_nmos[vgt]
print odd_gds_siemens odd_vgt_volt even_gds_siemens even_vgt_volt
.endc

.end
