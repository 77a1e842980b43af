LDO loop gain and phase margin
* ------------------------------------------------------------------------------
* ldo_ac.sp    LDO loop gain opened at the feedback tap
* ------------------------------------------------------------------------------

.param iload = 0

* supply, enable and bias
* The reference's vref and its ib_ldo output are stood in for by a source
* behind 100 kohm and a 50 nA current source, so the loop is judged alone.
vstore   vstore  0       {vdd}
ven      en      0       {vdd}
vref_s   vref_s  0       0.85
rref     vref_s  vref    100k
xcref    vref    0       cparasitic  c=2p
ibias    vstore  ib_ldo  50n

.include $ROOT/circuits/ldo.spice

* device under test, loop opened at fb
* The inductor closes the loop at DC only, and the capacitor injects the
* test signal at the amplifier side.
xamp     vstore en vref ib_ldo fb vldo 0  ldo_amp
xdivider vldo fb_div 0                    ldo_divider
lbreak   fb_div  fb      1e6
cinject  fb      inject  1
vinject  inject  0       dc 0 ac 1

* load
cload    vldo    0       50p
iload    vldo    0       {iload}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(fb) v(fb_div) v(vldo)
op
print v(vldo)
ac dec 40 100 1g

let loop = -v(fb_div)/v(fb)
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
meas ac dc_gain_db find gain_db at=100
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
