Detector transitions on a falling storage node with ripple
* ------------------------------------------------------------------------------
* ripple.sp    Detector on a 1 V/ms fall with 1 MHz ripple
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/core.spice

* storage node, 1.95 to 1.35 V at 1 V/ms with 20 mV of 1 MHz ripple
* The off-chip 2.2 nF is in place. Without it, charging the gates on det
* dips the node by tens of mV at the moment det is measured.
vramp    ramp_s  0       pwl(0 1.95 10u 1.95 610u 1.35 620u 1.35)
vripple  ripple_s ramp_s sin(0 20m 1meg)
rramp    ripple_s vstore 10
cstore   vstore  0       2.2n
xcw_st   vstore  0       cparasitic  c=60f

* reference and its other bias loads
xref     vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference
xmclamp  ib_clamp ib_clamp 0 0  sg13_hv_nmos  w=1u  l=4u
xmldo    ib_ldo   ib_ldo   0 0  sg13_hv_nmos  w=1u  l=4u
xmls     ib_ls    ib_ls    0 0  sg13_hv_nmos  w=1u  l=4u
xcw_vref vref     0  cparasitic  c=20f

* device under test, vsense on the storage node as in the macro
* The drawn core holds the rectifier too. Its RF input sits idle behind the
* match, with the load of the pad, which lies outside the core.
xsource  rf      0       rf_source  enable=0
xcpad    rf      0       cparasitic  c=60f
xcore    rf vstore vstore vref ib_det ref_ok det det_b 0  core

* next stages
xmen_n   0       det     0       0       sg13_hv_nmos  w=31.5u  l=0.5u
xmen_p   vstore  det     vstore  vstore  sg13_hv_pmos  w=3u     l=0.5u
xmrst    0       det_b   0       0       sg13_hv_nmos  w=2u     l=0.5u
xcw_det  det     0  cparasitic  c=15f
xcw_detb det_b   0  cparasitic  c=15f

* detector above its threshold at 1.95 V
.ic v(xcore.xdetector.drain_ref)=1.95 v(det)=1.95 v(det_b)=0

.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(vstore) v(det)
tran 10n 620u 0 50n

* transitions of det about half of vstore
let high = v(det) gt 0.5*v(vstore)
let count = length(high)
let change = abs(high[1,count-1] - high[0,count-2])
let transitions = mean(change)*(count-1)
echo "transitions = $&transitions"
.endc
.end
