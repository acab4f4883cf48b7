Ratio error of the 1:4 NMOS and PMOS mirrors
.lib cornerMOSlv.lib mos_tt
.include ../build/netlist/nmos_mirror.spice
.include ../build/netlist/pmos_mirror.spice
.param vdd=1.2

vsupply vdd 0 {vdd}

* NMOS mirror, 100 uA into ref, out held at vdd/2
inmos_ref vdd nmos_ref 100u
xnmos nmos_ref nmos_out 0 nmos_mirror
vnmos_out nmos_out 0 {vdd/2}

* PMOS mirror, 100 uA out of ref, out held at vdd/2
ipmos_ref pmos_ref 0 100u
xpmos pmos_ref pmos_out vdd pmos_mirror
vpmos_out pmos_out 0 {vdd/2}

.control
set num_threads=1
op

* Output over 4 x reference
* The NMOS output sinks its current out of vnmos_out's plus node, so ngspice reads it negative.
let ratio = 4
let nmos_ratio_error_pct = 100 * (-i(vnmos_out) / (ratio * @inmos_ref[dc]) - 1)
let pmos_ratio_error_pct = 100 * (i(vpmos_out) / (ratio * @ipmos_ref[dc]) - 1)
print nmos_ratio_error_pct pmos_ratio_error_pct
.endc

.end
