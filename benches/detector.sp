Detector rising and falling thresholds of the storage node
* ------------------------------------------------------------------------------
* detector.sp    Detector thresholds on a 1 V/ms ramp
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/core.spice

* storage node
* The ramp starts at 1.45 V, where the reference is settled and the detector
* has a single state, rises to 1.95 V and falls to 1.30 V.
* The off-chip 2.2 nF is in place. Without it, charging the gates on det
* dips the node by tens of mV at the moment det is measured.
vramp    ramp_s  0       pwl(0 1.45 20u 1.45 520u 1.95 540u 1.95 1190u 1.30)
rramp    ramp_s  vstore  10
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
* Gates of the LDO enable (tail, boost, Rz switch and logic) and of the level
* shifter's set input on det, and the level shifter's reset input on det_b.
xmen_n   0       det     0       0       sg13_hv_nmos  w=31.5u  l=0.5u
xmen_p   vstore  det     vstore  vstore  sg13_hv_pmos  w=3u     l=0.5u
xmrst    0       det_b   0       0       sg13_hv_nmos  w=2u     l=0.5u
xcw_det  det     0  cparasitic  c=15f
xcw_detb det_b   0  cparasitic  c=15f

.ic v(xcore.xdetector.drain_tap)=1.45 v(det)=0 v(det_b)=1.45

.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(vstore) v(det) v(vref)

* A 0.5 us step is 0.5 mV of the ramp. At 1 us one typical sample stopped with
* 'timestep too small' in a p-well junction at the rising trip.
tran 0.1u 1190u 0 0.5u

* thresholds where det crosses half of vstore
let det_rel = v(det)/v(vstore)
meas tran t_rise when det_rel=0.5 rise=1
meas tran t_fall when det_rel=0.5 fall=1
meas tran vrise_v find v(vstore) at=t_rise
meas tran vfall_v find v(vstore) at=t_fall
meas tran vref_v  find v(vref)   at=t_rise
let hyst_v = vrise_v - vfall_v
echo "vrise_v = $&vrise_v"
echo "vfall_v = $&vfall_v"
echo "hyst_v = $&hyst_v"
echo "vref_v = $&vref_v"
.endc
.end
