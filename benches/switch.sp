On-resistance of one switch of switch_quad
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/switch_quad.spice
.param vdd=1.2

xdut a_p a_n b_p b_n lo_p lo_n 0 switch_quad

* straight pair on, crossed pair off
vlo_p lo_p 0 {vdd}
vlo_n lo_n 0 0

* 10 mV across straight_p
* We read the current at b_p. Its other switch, crossed_n, has a_n at the same 0 V,
* so straight_p alone carries that current.
va_p a_p 0 10m
vb_p b_p 0 0
va_n a_n 0 0
vb_n b_n 0 0

.control
set num_threads=1
op
let ron_ohm = (v(a_p) - v(b_p)) / i(vb_p)
print ron_ohm
.endc

.end
