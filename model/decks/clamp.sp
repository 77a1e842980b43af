EUCRAD model characterisation: clamp current through its knee
* ------------------------------------------------------------------------------
* clamp.sp    Clamp current on a slow ramp of vstore
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* supply
* Power-up from 0 V with every node discharged (uic), 0.9 ms at 1.4 V, then
* 0.01 V/ms to 1.8 V and 0.001 V/ms through the knee. A lone operating point
* near the range found the reference in a wrong state at slow, and a DC sweep
* from 1.4 V needed ngspice's transient fallback there. The clamp's divider
* carries about 10 pA at slow and follows its own capacitances on a faster
* ramp: the knee read 1.868 V at 1 V/ms (tt) and 1.951 V at 0.01 V/ms (slow),
* against 2.014 and 1.994 V in clamp_leak.sp.
vsupply  supply  0       pwl(0 0 100u 1.4 1m 1.4 41m 1.8 341m 2.1)
rsource  supply  vstore  10
cstore   vstore  0       2.2n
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

* The default gmin of 1 pS on the divider's tap would load it and move the
* knee, as in clamp_leak.sp, so gmin is set far below it.
.options method=gear reltol=1e-4 chgtol=1e-16 gmin=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vstore) i(vmeter)
tran 20u 341m 0 100u uic
wrdata @OUT@ v(vstore) i(vmeter)
.endc

.end
