Operating point of straight_p with no voltage across it
* It runs beside benches/switch.sp and includes the same netlist.
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/switch_quad.spice
.param vdd=1.2

xdut a_p a_n b_p b_n lo_p lo_n 0 switch_quad

* bias of the bench, 0 V across
vlo_p lo_p 0 {vdd}
vlo_n lo_n 0 0
va_p a_p 0 0
vb_p b_p 0 0
va_n a_n 0 0
vb_n b_n 0 0

.control
set num_threads=1
op
let gds_siemens = @n.xdut.xmstraight_p.nsg13_lv_nmos[gds]
let vgt_volt = @n.xdut.xmstraight_p.nsg13_lv_nmos[vgt]
print gds_siemens vgt_volt
.endc

.end
