Reference start-up on a 1 ms ramp of the storage node
* ------------------------------------------------------------------------------
* refstart.sp    Reference start-up, vstore ramped 0 to 2.2 V
* ------------------------------------------------------------------------------

* supply ramp
* The ramp ends at 2.2 V at every corner, so a reference that settles late is
* seen at the slow corner too. It then settles to the corner's supply.
vramp    vramp   0       pwl(0 0 1m 2.2 1.1m 2.2 1.11m {vdd} 1.3m {vdd})
rsource  vramp   vstore  100
xcw_vs   vstore  0       cparasitic  c=50f

* device under test
xref     vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference

* loads: diode inputs of the bias users, vref wiring and gate load
xmload_ldo   ib_ldo   ib_ldo   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_ls    ib_ls    ib_ls    0  0  sg13_hv_nmos  w=1u  l=4u
xmload_det   ib_det   ib_det   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_clamp ib_clamp ib_clamp 0  0  sg13_hv_nmos  w=1u  l=4u
xcload_vref  vref     0        cparasitic  c=300f
xcload_ok    ref_ok   0        cparasitic  c=20f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vstore) v(vref) v(ref_ok)
tran 1u 1.3m 0 1u

* final value and the last exit from the 2% window
meas tran vref_v find v(vref) at=1m
let window = (abs(v(vref) - vref_v) - 0.02*vref_v)*(time le 1m) - 1e-6*(time gt 1m)
meas tran t_up when window=0 fall=last
meas tran vup_v find v(vstore) at=t_up

* flag and value at the low end of the range
let flag = v(ref_ok) - 0.5*v(vstore)
meas tran t_ok when flag=0 rise=last
meas tran refok_v find v(vstore) at=t_ok
meas tran vref_140_v find v(vref) when v(vstore)=1.4 rise=1

* value at the corner's supply
meas tran vref_vdd_v find v(vref) at=1.29m

echo "vup_v = $&vup_v"
echo "vref_v = $&vref_v"
echo "refok_v = $&refok_v"
echo "vref_140_v = $&vref_140_v"
echo "vref_vdd_v = $&vref_vdd_v"
.endc
.end
