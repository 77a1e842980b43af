LDO enable step into 120 kohm and 50 pF
* ------------------------------------------------------------------------------
* ldo_enable.sp    LDO start-up from an enable edge
* ------------------------------------------------------------------------------

* supply, enable and bias
* The reference's vref and its ib_ldo output are stood in for by a source
* behind 100 kohm and a 50 nA current source.
vstore   vstore  0       {vdd}
ven_s    en_s    0       pwl(0 0 100n {vdd})
ren      en_s    en      10k
xcen     en      0       cparasitic  c=10f
vref_s   vref_s  0       0.85
rref     vref_s  vref    100k
xcref    vref    0       cparasitic  c=2p
ibias    vstore  ib_ldo  50n

* device under test
xldo     vstore en vref ib_ldo vldo 0  ldo

* load
rload    vldo    0       120k
cload    vldo    0       50p

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(en) v(vldo) v(vstore)
tran 2n 10u 0 10n

* time from en crossing mid-supply to vldo crossing 0.9 V
meas tran supply_v find v(vstore) at=0
let en_half = 0.5*supply_v
meas tran t_en   when v(en)=$&en_half rise=1
meas tran t_09   when v(vldo)=0.9 rise=1
let t09_us = (t_09 - t_en)*1e6
meas tran vldo_peak_v max v(vldo) from=0 to=10u
meas tran vldo_v find v(vldo) at=10u
echo "t09_us = $&t09_us"
echo "vldo_peak_v = $&vldo_peak_v"
echo "vldo_v = $&vldo_v"
.endc
.end
