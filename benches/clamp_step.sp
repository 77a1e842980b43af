Clamp response to a 0.2 mA current step
* ------------------------------------------------------------------------------
* clamp_step.sp    Clamp holding vstore through a 0 dBm current step
* ------------------------------------------------------------------------------

* storage node held near 2.0 V
* The source behind the large inductor sets the operating point, and the
* inductor then carries that current unchanged through the run.
vhold    hold    0       2.0
lhold    hold    vstore  100
cstore   vstore  0       2.2n
rload    vstore  0       80k

* step, 20 ns edge
istep    0       vstore  pulse(0 200u 5u 20n 20n 1 2)

* reference and the other bias users
xref     vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference
xmload_ldo   ib_ldo   ib_ldo   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_ls    ib_ls    ib_ls    0  0  sg13_hv_nmos  w=1u  l=4u
xmload_det   ib_det   ib_det   0  0  sg13_hv_nmos  w=1u  l=4u
xcload_vref  vref     0        cparasitic  c=300f

* device under test
xclamp   vstore vref ib_clamp ref_ok 0  clamp

* The divider carries about 10 pA at the slow corner. The simulator's default
* gmin of 1 pS at each gate on the tap would load it and move the knee, so
* gmin is set far below it.
.options method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
save v(vstore) v(vref) v(ref_ok)
tran 10n 60u 0 10n

meas tran vstart_v find v(vstore) at=4.9u
meas tran vpeak_v max v(vstore) from=5u to=60u
meas tran vsettle_v find v(vstore) at=60u
echo "vstart_v = $&vstart_v"
echo "vpeak_v = $&vpeak_v"
echo "vsettle_v = $&vsettle_v"
.endc
.end
