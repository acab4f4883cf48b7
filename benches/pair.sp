Input offset of the common-centroid HBT pair
.lib cornerHBT.lib hbt_typ
.include ../build/netlist/hbt_pair.spice
.param vdd=1.2

vsupply vdd 0 {vdd}

* Tail and loads
* At balance each side carries 200 uA, so 1 kOhm puts both collectors 0.2 V below vdd.
* With the bases at the same level Vcb is 0 at every corner, and the HBTs stay out of saturation.
itail emitter 0 400u
rload_p vdd collector_p 1k
rload_n vdd collector_n 1k
xdut collector_p collector_n base_p base_n emitter 0 hbt_pair

* Bases at the CML latch's common mode
* A latch's hold pair takes its bases from the collectors, which sit about 0.2 V below vdd.
vcommon common 0 {vdd - 0.2}
ebase_p base_p common input 0 0.5
ebase_n base_n common input 0 -0.5

* Nulling loop
* Raising base_p pulls collector_p down, so input follows collector_p - collector_n with a
* positive gain for negative feedback. The pair's gain is about 7, so the loop gain is near
* 7e4 and the collectors balance to well under a microvolt of input.
* We clamp the loop to 50 mV of input. Unclamped, Newton can settle where base_p sits far above
* a saturated collector_p and lifts it, which turns the loop's sign. One slow_hot sample did.
bloop input 0 v = 0.05 * tanh(1e4 * (v(collector_p) - v(collector_n)) / 0.05)

.control
set num_threads=1
op
let offset_mv = 1000 * (v(base_p) - v(base_n))
print offset_mv
.endc

.end
