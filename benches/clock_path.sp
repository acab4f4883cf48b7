Clock phases into the gates of the delay element's mixer switches
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/clock_phases.spice
.include ../build/netlist/up_quad.spice
.include ../build/netlist/down_quad.spice
.param vdd=1.2

* Supplies, one a part
vgates vdd 0 {vdd}
vdrivers vdd_drive 0 {vdd}
vbias vdd_bias 0 {vdd}

* Bias
* The 50 uA reference and the divider's share of the mirror both come from vdd_bias, so that
* both count in the bias current.
iref vdd_bias ibias 50u

* Divider outputs
* The divider is the next cell to be built. Until then ideal sines stand in for its quadrature
* outputs, each side swinging 0.3 V below vdd, which is the rppd load times the tail current
* that the divider is to have. A sine is the slowest edge that the divider can give at 2.45 GHz.
* Q lags I by a quarter period.
vi_p i_p 0 sin({vdd - 0.15} 0.15 2.45g 0 0 0)
vi_n i_n 0 sin({vdd - 0.15} -0.15 2.45g 0 0 0)
vq_p q_p 0 sin({vdd - 0.15} 0.15 2.45g 0 0 -90)
vq_n q_n 0 sin({vdd - 0.15} -0.15 2.45g 0 0 -90)

xdut i_p i_n q_p q_n ibias vdd_bias up0 up90 up180 up270 down0 down90 down180 down270 0 vdd vdd_drive clock_phases

* Switch gates
* Each up-conversion phase drives the lo_p or lo_n side of two up_quads, four 27 um gates, and
* each down-conversion phase one side of a down_quad. The channels sit on the signal path's
* common mode of 0 V through 50 ohm, about the impedance of the nodes they join.
xup_i_cos up_i_cos_ap up_i_cos_an up_i_cos_bp up_i_cos_bn up0 up180 0 up_quad
xup_q_cos up_q_cos_ap up_q_cos_an up_q_cos_bp up_q_cos_bn up0 up180 0 up_quad
xup_i_sin up_i_sin_ap up_i_sin_an up_i_sin_bp up_i_sin_bn up90 up270 0 up_quad
xup_q_sin up_q_sin_ap up_q_sin_an up_q_sin_bp up_q_sin_bn up90 up270 0 up_quad
xdown_i down_i_ap down_i_an down_i_bp down_i_bn down0 down180 0 down_quad
xdown_q down_q_ap down_q_an down_q_bp down_q_bn down90 down270 0 down_quad
rup_i_cos_ap up_i_cos_ap 0 50
rup_i_cos_an up_i_cos_an 0 50
rup_i_cos_bp up_i_cos_bp 0 50
rup_i_cos_bn up_i_cos_bn 0 50
rup_q_cos_ap up_q_cos_ap 0 50
rup_q_cos_an up_q_cos_an 0 50
rup_q_cos_bp up_q_cos_bp 0 50
rup_q_cos_bn up_q_cos_bn 0 50
rup_i_sin_ap up_i_sin_ap 0 50
rup_i_sin_an up_i_sin_an 0 50
rup_i_sin_bp up_i_sin_bp 0 50
rup_i_sin_bn up_i_sin_bn 0 50
rup_q_sin_ap up_q_sin_ap 0 50
rup_q_sin_an up_q_sin_an 0 50
rup_q_sin_bp up_q_sin_bp 0 50
rup_q_sin_bn up_q_sin_bn 0 50
rdown_i_ap down_i_ap 0 50
rdown_i_an down_i_an 0 50
rdown_i_bp down_i_bp 0 50
rdown_i_bn down_i_bn 0 50
rdown_q_ap down_q_ap 0 50
rdown_q_an down_q_an 0 50
rdown_q_bp down_q_bp 0 50
rdown_q_bn down_q_bn 0 50

* Wiring
* Our estimate for the layout: 50 fF on an up-conversion phase, which runs to two quads, and
* 20 fF on a down-conversion phase.
cwire_up0 up0 0 50f
cwire_up90 up90 0 50f
cwire_up180 up180 0 50f
cwire_up270 up270 0 50f
cwire_down0 down0 0 20f
cwire_down90 down90 0 20f
cwire_down180 down180 0 20f
cwire_down270 down270 0 20f

* Eight periods to settle, then four whole periods read
.control
set num_threads=1
tran 0.5p 4.8980e-9 2.8571e-9
meas tran gates avg i(vgates) from=3.2653e-9 to=4.8980e-9
meas tran drivers avg i(vdrivers) from=3.2653e-9 to=4.8980e-9
meas tran bias avg i(vbias) from=3.2653e-9 to=4.8980e-9
let gates_ma = -1000 * gates
let drivers_ma = -1000 * drivers
let bias_ma = -1000 * bias
let total_ma = gates_ma + drivers_ma + bias_ma
print gates_ma drivers_ma bias_ma total_ma
linearize v(vdd) v(up0) v(up90) v(up180) v(up270) v(down0) v(down90) v(down180) v(down270)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata phases.txt v(vdd) v(up0) v(up90) v(up180) v(up270) v(down0) v(down90) v(down180) v(down270)
.endc

.end
