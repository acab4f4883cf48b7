Capacitance of each group of cmim_array to its bottom plate
.lib cornerCAP.lib cap_typ
.include ../build/netlist/cmim_array.spice

* One copy of the array per group, each with that group driven and its bottom plate read through 0 V
vdrive drive 0 dc 0 ac 1
xfixed drive 0 0 0 bottom_fixed 0 cmim_array
vfixed bottom_fixed 0 0
xbit0 0 drive 0 0 bottom_bit0 0 cmim_array
vbit0 bottom_bit0 0 0
xbit1 0 0 drive 0 bottom_bit1 0 cmim_array
vbit1 bottom_bit1 0 0
xbit2 0 0 0 drive bottom_bit2 0 cmim_array
vbit2 bottom_bit2 0 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let scale = 1e12 / (2 * pi * 1e6)
let fixed_pf = abs(imag(i(vfixed))) * scale
let bit0_pf = abs(imag(i(vbit0))) * scale
let bit1_pf = abs(imag(i(vbit1))) * scale
let bit2_pf = abs(imag(i(vbit2))) * scale
print fixed_pf bit0_pf bit1_pf bit2_pf
.endc

.end
