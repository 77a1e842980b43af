level shifter release on a rising rail
* ------------------------------------------------------------------------------
* level_shifter.sp    Reset release level at three rail slopes
* ------------------------------------------------------------------------------

* supply and detector outputs
vstore   vstore  0       {vdd}
vdet     det_s   0       {vdd}
rdet     det_s   det     10k
vdetb    detb_s  0       0
rdetb    detb_s  det_b   10k

* rail ramps of 0.03, 0.3 and 3 V/us to the corner's rail
vrail1   rail1_s 0       pwl(0 0 {vrail/0.03e6} {vrail})
rrail1   rail1_s rail1   1k
vrail2   rail2_s 0       pwl(0 0 {vrail/0.3e6} {vrail})
rrail2   rail2_s rail2   1k
vrail3   rail3_s 0       pwl(0 0 {vrail/3e6} {vrail})
rrail3   rail3_s rail3   1k

* bias, one reference per ramp
* The release follows the reference current over corner and mismatch, so each
* device takes ib_ls from a reference of its own. Its other bias outputs are
* loaded as their blocks load them. The references start from the operating
* point, which gave the same ib_ls as a 300 us power-up at each corner.
xref1    vstore vref1 ibdet1 ibclamp1 ibldo1 ib1_m ok1 0  reference
xref2    vstore vref2 ibdet2 ibclamp2 ibldo2 ib2 ok2 0    reference
xref3    vstore vref3 ibdet3 ibclamp3 ibldo3 ib3 ok3 0    reference
vib1     ib1_m   ib1     0
xmload_det1   ibdet1   ibdet1   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_det2   ibdet2   ibdet2   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_det3   ibdet3   ibdet3   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_clamp1 ibclamp1 ibclamp1 0  0  sg13_hv_nmos  w=1u  l=4u
xmload_clamp2 ibclamp2 ibclamp2 0  0  sg13_hv_nmos  w=1u  l=4u
xmload_clamp3 ibclamp3 ibclamp3 0  0  sg13_hv_nmos  w=1u  l=4u
xmload_ldo1   ibldo1   ibldo1   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_ldo2   ibldo2   ibldo2   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_ldo3   ibldo3   ibldo3   0  0  sg13_hv_nmos  w=1u  l=4u

* devices under test, one per ramp
xls1     det det_b ib1 rail1 rst1 0  level_shifter
xls2     det det_b ib2 rail2 rst2 0  level_shifter
xls3     det det_b ib3 rail3 rst3 0  level_shifter

* detector outputs' wire loads, as in the macro
* Without them det is held only through 10 kohm and a few gates, and one slow
* sample stopped ngspice with 'timestep too small' at det.
xcw_det  det     0  cparasitic  c=15f
xcw_detb det_b   0  cparasitic  c=15f

* sequencer reset inputs
* Six reset pins and their wire. Their coupling to the rail is not modelled
* here; the whole-circuit run has the sequencer itself.
xcrst1   rst1    0  cparasitic  c=15f
xcrst2   rst2    0  cparasitic  c=15f
xcrst3   rst3    0  cparasitic  c=15f

.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(rail1) v(rail2) v(rail3) v(rst1) v(rst2) v(rst3) i(vib1)
tran 5n 50u 0 20n

* rail level where rst_n first passes 0.1 V
meas tran t_slow when v(rst1)=0.1 rise=1
meas tran t_mid  when v(rst2)=0.1 rise=1
meas tran t_fast when v(rst3)=0.1 rise=1
meas tran vrel_slow_v find v(rail1) at=t_slow
meas tran vrel_mid_v  find v(rail2) at=t_mid
meas tran vrel_fast_v find v(rail3) at=t_fast
let lowest = vrel_slow_v
if vrel_mid_v < lowest
  let lowest = vrel_mid_v
end
if vrel_fast_v < lowest
  let lowest = vrel_fast_v
end
let rst_low_margin_v = lowest - 0.7
meas tran rst_high_v find v(rst1) at=50u
meas tran ib_start find i(vib1) at=0
let ib_ls_na = ib_start*1e9
echo "vrel_slow_v = $&vrel_slow_v"
echo "vrel_mid_v = $&vrel_mid_v"
echo "vrel_fast_v = $&vrel_fast_v"
echo "rst_low_margin_v = $&rst_low_margin_v"
echo "rst_high_v = $&rst_high_v"
echo "ib_ls_na = $&ib_ls_na"
.endc
.end
