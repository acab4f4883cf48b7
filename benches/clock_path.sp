Clock path from clk_p and clk_n into the gates of the delay element's mixer switches
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/clock_path.spice
.include ../build/netlist/up_quad.spice
.include ../build/netlist/down_quad.spice
.param vdd=1.2 clock_vpk=0.3 down_load=0

* Supplies, one a part
vgates vdd 0 {vdd}
vdrivers vdd_drive 0 {vdd}
vdivider vdd_divider 0 {vdd}
vbias vdd_bias 0 {vdd}

* Bias
iref vdd_bias ibias 50u

* Clock
* clock_vpk is the peak differential amplitude at clk_p and clk_n, which the block couples
* through its own cmim. The common level of 0.6 V is arbitrary, since nothing passes it.
vclk_p clk_p 0 sin(0.6 {clock_vpk / 2} 4.9g 0 0 0)
vclk_n clk_n 0 sin(0.6 {-clock_vpk / 2} 4.9g 0 0 0)

* Start
* A 50 ps kick of 200 uA into i_p, the master latch's output, breaks the divider's symmetry the
* way noise would. i_p is labelled in clock_path. ngspice would hang a kick on a misspelled net
* without a word, so the post script reads I from this same net and fails when it never crosses.
ikick 0 xdut.i_p pulse(0 200u 0 10p 10p 50p 1)

xdut clk_p clk_n ibias up0 up90 up180 up270 down0 down90 down180 down270 vdd vdd_drive vdd_divider 0 clock_path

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

* Extra load on one down gate
* The interlock reads the previous driver's input, so the gap rests on how fast down0 falls after it.
* down_load stands for wiring that the layout may add to that gate alone (design review G2).
cload_down0 down0 0 {down_load}

* Seven output periods to settle and five recorded, the currents read over the last four
* ngspice picks its own step up to 2 ps. Against a fixed 0.5 ps step it moved every window, edge and
* gap by at most 0.093 ps at tt, slow_hot and fast_cold, for a quarter of the run time.
.control
set num_threads=1
tran 2p 4.8980e-9 2.8571e-9
linearize v(vdd) v(up0) v(up90) v(up180) v(up270) v(down0) v(down90) v(down180) v(down270) v(xdut.i_p) v(xdut.i_n) v(xdut.q_p) v(xdut.q_n) v(xdut.xphases.i) v(xdut.xphases.q) v(xdut.xphases.ib) v(xdut.xphases.qb) i(vgates) i(vdrivers) i(vdivider) i(vbias)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata phases.txt v(vdd) v(up0) v(up90) v(up180) v(up270) v(down0) v(down90) v(down180) v(down270) v(xdut.i_p) v(xdut.i_n) v(xdut.q_p) v(xdut.q_n) v(xdut.xphases.i) v(xdut.xphases.q) v(xdut.xphases.ib) v(xdut.xphases.qb) i(vgates) i(vdrivers) i(vdivider) i(vbias)
.endc

.end
