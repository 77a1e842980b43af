Detector decision time on a 6 V/ms storage-node ramp
* ------------------------------------------------------------------------------
* decision.sp    Detector decision time at the system ramp rate
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/core.spice

* ==============================================================================
* Stimulus
* ==============================================================================
* The static thresholds come first from a 0.1 V/ms ramp up and down, then the
* same storage node ramps at 6 V/ms (3 mV/us at the tap) up and down through
* both thresholds. One detector serves both parts, so its mismatch is the
* same for the static and the timed crossings.
* The off-chip 2.2 nF is in place. Without it, charging the gates on det
* dips the node by tens of mV at the moment det is measured.

vramp    ramp_s  0       pwl(0 1.50 100u 1.50 380u 1.62 2980u 1.88 3000u 1.88
+                            4000u 1.78 5800u 1.50 5900u 1.45 5950u 1.45
+                            6025u 1.90 6125u 1.90 6200u 1.45)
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
xmen_n   0       det     0       0       sg13_hv_nmos  w=31.5u  l=0.5u
xmen_p   vstore  det     vstore  vstore  sg13_hv_pmos  w=3u     l=0.5u
xmrst    0       det_b   0       0       sg13_hv_nmos  w=2u     l=0.5u
xcw_det  det     0  cparasitic  c=15f
xcw_detb det_b   0  cparasitic  c=15f

.ic v(det)=0 v(det_b)=1.50

* ==============================================================================
* Measurement
* ==============================================================================

.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(vstore) v(det)
tran 0.1u 6200u 0 0.2u

* static thresholds
let det_rel = v(det)/v(vstore)
meas tran t_rise_slow when det_rel=0.5 rise=1
meas tran t_fall_slow when det_rel=0.5 fall=1
meas tran vrise_static_v find v(vstore) at=t_rise_slow
meas tran vfall_static_v find v(vstore) at=t_fall_slow

* timed crossings at 6 V/ms
meas tran t_cross_rise when v(vstore)=vrise_static_v rise=1 from=5950u
meas tran t_det_rise   when det_rel=0.5 rise=2
meas tran t_cross_fall when v(vstore)=vfall_static_v fall=1 from=6125u
meas tran t_det_fall   when det_rel=0.5 fall=2
let decision_rise_us = (t_det_rise - t_cross_rise)*1e6
let decision_fall_us = (t_det_fall - t_cross_fall)*1e6
echo "vrise_static_v = $&vrise_static_v"
echo "vfall_static_v = $&vfall_static_v"
echo "decision_rise_us = $&decision_rise_us"
echo "decision_fall_us = $&decision_fall_us"
.endc
.end
