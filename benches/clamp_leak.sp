Clamp leakage and knee
* ------------------------------------------------------------------------------
* clamp_leak.sp    Clamp current below and through the knee
* ------------------------------------------------------------------------------

* supply
vsupply  supply  0       1.85
rsource  supply  vstore  10
vmeter   vstore  vclamp  0
xcw_vs   vstore  0       cparasitic  c=50f

* reference and the other bias users
xref     vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference
xmload_ldo   ib_ldo   ib_ldo   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_ls    ib_ls    ib_ls    0  0  sg13_hv_nmos  w=1u  l=4u
xmload_det   ib_det   ib_det   0  0  sg13_hv_nmos  w=1u  l=4u
xcload_vref  vref     0        cparasitic  c=300f

* device under test
xclamp   vclamp vref ib_clamp ref_ok 0  clamp

* The divider carries about 10 pA at the slow corner. The simulator's default
* gmin of 1 pS at each gate on the tap would load it and move the knee, so
* gmin is set far below it.
.options method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
save v(vstore) v(vref) v(ref_ok) i(vmeter)

* sweep through the range
* A lone operating point at 1.85 V put the reference in a wrong state at the
* slow corner (vref near 1.02 V), so every figure is read from one sweep that
* starts below the range.
* At slow every point below about 1.67 V fails Newton, gmin and source
* stepping and is found by a transient operating point, about 2 s a point.
* The sweep therefore steps by 5 mV, which moved the slow knee by 0.08 mV
* against a 1 mV step.
dc vsupply 1.4 2.4 5m
let iclamp = i(vmeter)
meas dc leak_a find iclamp when v(vstore)=1.85 rise=1
meas dc iq_a find iclamp when v(vstore)=1.8 rise=1
meas dc i22_a find iclamp when v(vstore)=2.2 rise=1
meas dc vref_v find v(vref) when v(vstore)=1.85 rise=1
meas dc ref_ok_v find v(ref_ok) when v(vstore)=1.85 rise=1
meas dc knee_v find v(vstore) when iclamp=1u rise=1
meas dc v10u_v find v(vstore) when iclamp=10u rise=1
meas dc v100u_v find v(vstore) when iclamp=100u rise=1
meas dc v200u_v find v(vstore) when iclamp=200u rise=1
let leak_na = leak_a*1e9
let iq_na = iq_a*1e9
let i22_ua = i22_a*1e6
echo "leak_na = $&leak_na"
echo "iq_na = $&iq_na"
echo "i22_ua = $&i22_ua"
.endc
.end
