EUCRAD quiescent current at 1.8 V with the rail up
* ------------------------------------------------------------------------------
* quiescent.sp    Quiescent current of the blocks on vstore
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/core.spice

* The figure leaves out the rectifier's own draw. The drawn core holds both
* rectifier and detector on one vstore, so a second core, with its detector
* switched off, draws the rectifier's current, and the deck subtracts it.
* The off detector's leakage is subtracted with it. vrail_meter is a
* zero-volt ammeter between the LDO and the rail-domain blocks.

* storage node held at the corner supply
vstore   vstore 0  {vdd}

* idle RF inputs behind the match, with the pad outside the core
xsource  rf      0  rf_source  enable=0
xcpad    rf      0  cparasitic  c=60f
xsource2 rf2     0  rf_source  enable=0
xcpad2   rf2     0  cparasitic  c=60f

* blocks
xcore       rf vstore vstore vref ib_det ref_ok det det_b 0  core
xreference  vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference
xclamp      vstore vref ib_clamp ref_ok 0                    clamp
xldo        vstore det vref ib_ldo vldo 0                 ldo
vrail_meter vldo rail  0
xshifter    det det_b ib_ls rail rst_n 0                  level_shifter
xsequencer  clk rst_n pgood rail 0                        sequencer
xhold       vstore det_b rst_n pgood 0                    pgood_hold

* rectifier's draw on a second core
* vsense is grounded as well as the bias inputs. With vsense at vstore, the
* unbiased detector kept nodes between the rails, and at slow its gates drew
* up to 2.3 uA more, depending on the path of the operating point.
vrect    vrect   0  {vdd}
xcore2   rf2 vrect 0 0 0 0 det2 det2_b 0  core

* rail load of the LDO alone
cload    vldo 0  50p

* clock behind 1 kohm
vclk     clk_src 0  pulse(0 {vrail} 250n 5n 5n 245n 500n)
rclk     clk_src clk  1k

* detector set high
.ic v(det)={vdd} v(det_b)=0 v(vldo)=0 v(rst_n)=0

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save v(det) v(pgood) v(vldo) i(vstore) i(vrect) i(vrail_meter)
* The averages span 20 clock periods from 10 us.
tran 5n 20u 0 20n

meas tran iq_avg   avg i(vstore)       from=10u to=20u
meas tran rect_avg avg i(vrect)        from=10u to=20u
meas tran rail_avg avg i(vrail_meter)  from=10u to=20u
meas tran det_end  find v(det)   at=20u
meas tran pgood_end find v(pgood) at=20u
let iq_ua   = (rect_avg - iq_avg)*1e6
let rect_ua = -rect_avg*1e6
let rail_ua = rail_avg*1e6
let det     = det_end gt 0.9
let pgood   = pgood_end gt 0.6
echo "iq_ua = $&iq_ua"
echo "rail_ua = $&rail_ua"
echo "rect_ua = $&rect_ua"
echo "det = $&det"
echo "pgood = $&pgood"
.endc
.end
