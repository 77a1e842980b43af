Power-good through the rail's rise, kit-cell sequencer
* ------------------------------------------------------------------------------
* pgood_hold.sp    pgood while the rail rises from 0 V
* ------------------------------------------------------------------------------

* supply and bias
* The detector's outputs are stood in for by edges behind 10 kohm, loaded with
* 100 fF. The reference starts from the operating point, and its bias outputs
* for the detector and the clamp are loaded as those blocks load them.
vstore        vstore  0       {vdd}
vdet          det_s   0       pwl(0 0 200n 0 300n {vdd})
rdet          det_s   det     10k
vdetb         detb_s  0       pwl(0 {vdd} 200n {vdd} 300n 0)
rdetb         detb_s  det_b   10k
xreference    vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference
xmload_det    ib_det   ib_det   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_clamp  ib_clamp ib_clamp 0  0  sg13_hv_nmos  w=1u  l=4u

* stimulus, clock behind 1 kohm
vclk          clk_s   0       pulse(0 {vrail} 250n 5n 5n 245n 500n)
rclk          clk_s   clk     1k

* device under test
xldo          vstore det vref ib_ldo vldo 0  ldo
xshifter      det det_b ib_ls vldo rst_n 0   level_shifter
xhold         vstore det_b rst_n pgood 0     pgood_hold
xsequencer    clk rst_n pgood vldo 0         sequencer

* loads, 10 uA on the rail and the macro's wire loads
rload         vldo    0       120k
cload         vldo    0       50p
xcw_vref      vref    0       cparasitic  c=20f
xcw_det       det     0       cparasitic  c=100f                 $ wire and detector output
xcw_detb      det_b   0       cparasitic  c=100f                 $ wire and detector output
xcw_rst       rst_n   0       cparasitic  c=10f
xcw_pgood     pgood   0       cparasitic  c=10f
xcw_clk       clk     0       cparasitic  c=5f

.ic v(det)=0 v(det_b)={vdd} v(vldo)=0 v(rst_n)=0 v(pgood)=0

.options method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-13 vntol=1e-7

.control
set num_threads=1
* Runs stopped at clock edges with 'timestep too small' at det, at tt and
* slow, with and without the hold. The load on det, the tighter abstol and
* vntol and a 1 Tohm shunt on every node together let every corner through.
option rshunt=1e12
save v(vldo) v(rst_n) v(pgood) v(clk)
tran 2n 8u 0 5n

* measurement
* The release is taken where rst_n passes 0.6 V, as in the power-up run.
meas tran t_release           when v(rst_n)=0.6 rise=1
meas tran pgood_pre_release_v max  v(pgood) from=0 to=$&t_release
meas tran t_vldo09            when v(vldo)=0.9 rise=1
meas tran t_vldo112           when v(vldo)=1.12 rise=1
meas tran vldo_peak_v         max  v(vldo)
meas tran pgood_end           find v(pgood) at=8u
let t_vldo_0912_us = (t_vldo112 - t_vldo09)*1e6
let t_release_us   = t_release*1e6

* rising clk edges from release to pgood
meas tran t_pgood             when v(pgood)=0.6 rise=1
let clk_v          = v(clk)
let n              = length(clk_v)
let before         = clk_v[0,n-2]
let after          = clk_v[1,n-1]
let t              = time[1,n-1]
let edge           = (before lt 0.6) * (after ge 0.6) * (t gt t_release) * (t le t_pgood)
let release_cycles = mean(edge)*length(edge)

* The flag is set last, because a vector named pgood hides the node's.
let pgood          = pgood_end gt 0.6

echo "pgood_pre_release_v = $&pgood_pre_release_v"
echo "t_vldo_0912_us = $&t_vldo_0912_us"
echo "vldo_peak_v = $&vldo_peak_v"
echo "t_release_us = $&t_release_us"
echo "release_cycles = $&release_cycles"
echo "pgood = $&pgood"
.endc
.end
