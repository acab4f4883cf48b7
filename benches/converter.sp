Two clock converters on the divider, each output loaded as the phase logic loads it
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/divider.spice
.include ../build/netlist/nmos_mirror.spice
.include ../build/netlist/clock_converter.spice
.param vdd=1.2 clock_vpk=0.3

* Supplies
* The converters have a supply of their own, so that their current is read alone.
vdivider vdd_divider 0 {vdd}
vconverters vdd 0 {vdd}

* Bias, as clock_phases gives it
iref vdd_divider ibias 50u
xbias ibias divider_bias 0 nmos_mirror

* Clock
vclk_p clk_p 0 sin(0.6 {clock_vpk / 2} 4.9g 0 0 0)
vclk_n clk_n 0 sin(0.6 {-clock_vpk / 2} 4.9g 0 0 0)

* Start
ikick 0 i_p pulse(0 200u 0 10p 10p 50p 1)

xdut clk_p clk_n divider_bias i_p i_n q_p q_n vdd_divider 0 divider

* Converters
xconvert_i i_p i_n ibias i ib 0 vdd clock_converter
xconvert_q q_p q_n ibias q qb 0 vdd clock_converter

* Load
* The phase logic's inputs and their wiring, 25 fF a converter output
cload_i i 0 25f
cload_ib ib 0 25f
cload_q q 0 25f
cload_qb qb 0 25f

* Two whole nanoseconds to lock, then about ten output periods read
.control
set num_threads=1
tran 0.5p 6e-9 2e-9
linearize v(i_p) v(i_n) v(q_p) v(q_n) v(i) v(ib) v(q) v(qb) v(vdd) i(vconverters)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata converter.txt v(i_p) v(i_n) v(q_p) v(q_n) v(i) v(ib) v(q) v(qb) v(vdd) i(vconverters)
.endc

.end
