EUCRAD core charge current at 1.73 V, -10 dBm into 80 kohm
* ------------------------------------------------------------------------------
* core_charge.sp    Drawn core's charge current at 1.73 V
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/reference.spice
.include $ROOT/circuits/clamp.spice
.include $ROOT/circuits/ldo.spice
.include $ROOT/circuits/level_shifter.spice

.param pin_dbm = -10
.param rstore  = 80k
.param vtrial  = 1.73
.param vop     = {min(vtrial, 1.5)}

* held core
* The efficiency bench's first trial alone, taken at 1.73 V from an operating
* point at 1.5 V.
.include $ROOT/benches/core_held.sp

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save i(vhold)

* ------------------------------------------------------------------------------
* Charge current
* ------------------------------------------------------------------------------
* The load's 21.6 uA at 1.73 V is added back to the net current into
* vstore.

tran 20p 300n 0 20p
meas tran inet avg i(vhold) from=200n to=300n
let i_rise_ua = 1e6*(inet + 1.73/80e3)
echo "i_rise_ua = $&i_rise_ua"
.endc

.end
