EUCRAD model characterisation: LDO enable, slew and regulation
* ------------------------------------------------------------------------------
* ldo.sp    Reference, LDO and level shifter at one storage voltage
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param vsupply = @VSUPPLY@

* storage node
* The supply ramps up from 0 V with every node discharged (uic), so the
* reference starts as it does at power-up, and en rises 50 us after the supply
* is settled. An operating point at 0 V is singular at the reference's start-up
* gate.
vsource  source  0       pwl(0 0 50u {vsupply})
vmeter   source  vstore  0
xcw_vs   vstore  0       cparasitic  c=60f

* enable and its complement, as the detector drives them
ven      en      0       pwl(0 0 100u 0 100.01u {vsupply})
ven_b    en_b    0       pwl(0 0 50u {vsupply} 100u {vsupply} 100.01u 0)
xcw_en   en      0       cparasitic  c=15f
xcw_enb  en_b    0       cparasitic  c=15f

* reference, bias users of the other blocks
xref     vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference
xmload_det   ib_det   ib_det   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_clamp ib_clamp ib_clamp 0  0  sg13_hv_nmos  w=1u  l=4u
xcw_vref vref    0       cparasitic  c=20f

* devices under test
xldo     vstore en vref ib_ldo vldo 0         ldo
xshifter en en_b ib_ls vldo rst_n 0           level_shifter
xcw_vldo vldo    0       cparasitic  c=40f
xcw_rst  rst_n   0       cparasitic  c=10f

* rail load of the power-up run
rrail    vldo    0       120k
crail    vldo    0       50p

.options method=gear reltol=1e-4

* The step control resolves the enable edge and the slew by itself. A 100 ns
* limit instead of 10 ns moved the release by under 1 mV and the slew by
* under 0.3% at tt and slow.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vmeter) v(vldo) v(rst_n)
tran 2n 115u 0 100n uic
wrdata @OUT@ i(vmeter) v(vldo) v(rst_n)
.endc

.end
