LDO rail at the bottom of the storage range with the real reference
* ------------------------------------------------------------------------------
* rail.sp    Reference and LDO at vstore = 1.40 V, 0 and 20 uA
* ------------------------------------------------------------------------------

* supply
vsupply  vsupply 0       1.4
rsource  vsupply vstore  100
xcw_vs   vstore  0       cparasitic  c=50f

* reference, other bias outputs loaded as their blocks load them
xref     vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference
xmload_ls    ib_ls    ib_ls    0  0  sg13_hv_nmos  w=1u  l=4u
xmload_det   ib_det   ib_det   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_clamp ib_clamp ib_clamp 0  0  sg13_hv_nmos  w=1u  l=4u

* device under test, enabled
xldo     vstore vstore vref ib_ldo vldo 0  ldo

* load
.param iload = 0
cload    vldo    0       50p
iload    vldo    0       {iload}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vldo) v(vref)

* The reference needs its start-up kick, so each point is a transient from
* power-up rather than an operating point.
tran 0.1u 300u 0 0.2u
meas tran vldo_0 find v(vldo) at=300u
set vldo_unloaded = $&vldo_0
alterparam iload = 20u
reset
tran 0.1u 300u 0 0.2u
meas tran vldo_20ua_v find v(vldo) at=300u
let vldo_0ua_v = $vldo_unloaded

let error_0 = abs(vldo_0ua_v - 1.2)
let error_20 = abs(vldo_20ua_v - 1.2)
if error_0 > error_20
  let vldo_v = vldo_0ua_v
else
  let vldo_v = vldo_20ua_v
end
echo "vldo_0ua_v = $&vldo_0ua_v"
echo "vldo_20ua_v = $&vldo_20ua_v"
echo "vldo_v = $&vldo_v"
.endc
.end
