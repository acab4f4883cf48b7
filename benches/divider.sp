Divide-by-2 alone, from clk_p and clk_n into its four level converters
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/clock_path.spice
.param vdd=1.2 clock_vpk=0.3

* Supplies
vdivider vdd_divider 0 {vdd}
vconverters vdd 0 {vdd}

* Bias
* The block's 50 uA reference goes straight into divider_bias, drawn from vdd_divider so that the
* divider's current includes it. The old converters keep their own reference on ibias, and the
* mirror's 200 uA output, which they do not use, returns to vdd.
idivider vdd_divider divider_bias 50u
iconverters vdd ibias 50u
xbias ibias vdd 0 nmos_mirror

* Clock
* With clock_vpk = 0 the divider free-runs.
vclk_p clk_p 0 sin(0.6 {clock_vpk / 2} 4.9g 0 0 0)
vclk_n clk_n 0 sin(0.6 {-clock_vpk / 2} 4.9g 0 0 0)

* Start
ikick 0 i_p pulse(0 200u 0 10p 10p 50p 1)

xdut clk_p clk_n divider_bias i_p i_n q_p q_n vdd_divider 0 divider

* Load
* The four old converters of clock_phases, each output driving two inputs
xconvert_i i_p i_n ibias i 0 vdd level_converter
xconvert_q q_p q_n ibias q 0 vdd level_converter
xconvert_ib i_n i_p ibias ib 0 vdd level_converter
xconvert_qb q_n q_p ibias qb 0 vdd level_converter

* Two whole nanoseconds to lock, then about ten output periods read
.control
set num_threads=1
tran 0.5p 6e-9 2e-9
linearize v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.master_hold) i(vdivider)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata divider.txt v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.master_hold) i(vdivider)
.endc

.end
