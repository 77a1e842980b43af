EUCRAD model characterisation: clamp current through its knee
* ------------------------------------------------------------------------------
* clamp.sp    Clamp current on a 1 V/ms ramp of vstore
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* supply
* Power-up from 0 V with every node discharged (uic), then a 1 V/ms ramp
* through the knee. Operating points near the range found the reference in a
* wrong state at the slow corner, and a DC sweep lost convergence there. The
* 2.2 nF is in place, as it is the clamp loop's dominant pole; vmeter carries
* the clamp's current alone.
vsupply  supply  0       pwl(0 0 100u 1.4 120u 1.4 1120u 2.4)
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

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vstore) i(vmeter)
tran 0.1u 1120u 0 0.5u uic
wrdata @OUT@ v(vstore) i(vmeter)
.endc

.end
