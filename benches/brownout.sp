EUCRAD brown-out and re-rise at -10 dBm
* ------------------------------------------------------------------------------
* brownout.sp    Macro up, input gone below 0.9 V, then back
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/eucrad.spice
.include $ROOT/benches/sequencer_cosim.sp

* The deck first holds vstore at two levels with the core alone at -10 dBm
* and measures the current that the core delivers, as surge.sp does at 0 dBm.
* The macro then runs with the RF off, fed by a bench current source that
* follows the line through those points. The first rise from 0 V runs at
* three times that current to shorten the run. The input is then removed and
* a bench load, standing for the chip's own draw, takes vstore down to about
* 0.8 V in microseconds instead of milliseconds. The load is released and the
* input returns at -10 dBm's current until the macro is up again. The
* detector's own draw (under 0.1 uA) is counted twice.

.param phase    = 0
.param seq_cosim = 1
.param pin_dbm  = -10
.param vtrial   = 1.2
.param vlow     = 1.2
.param vhigh    = 1.8
.param ilow     = 0
.param ihigh    = 0
.param t_clock  = 50u
.param t_off    = 100u
.param t_back   = 125u
.param t_again  = 200u

.if (phase == 0)

* ==============================================================================
* Held trials
* ==============================================================================

* supply and bias
rhold        vstore hold  1
vhold        hold 0  pwl(0 {0.9*vtrial} 30n {vtrial})
xmload_clamp ib_clamp ib_clamp 0 0  sg13_hv_nmos  w=1u  l=4u
xmload_ldo   ib_ldo   ib_ldo   0 0  sg13_hv_nmos  w=1u  l=4u
xmload_ls    ib_ls    ib_ls    0 0  sg13_hv_nmos  w=1u  l=4u

* stimulus
xsource      rf 0  rf_source  pin_dbm={pin_dbm}

* device under test
xcore        rf vstore vstore vref ib_det ref_ok det det_b 0  core
xreference   vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference

* loads
xcpad        rf      0  cparasitic  c=60f
xwvref       vref    0  cparasitic  c=20f
xwrefok      ref_ok  0  cparasitic  c=15f
xwdet        det     0  cparasitic  c=15f
xwdetb       det_b   0  cparasitic  c=15f
xwvstore     vstore  0  cparasitic  c=60f

.ic v(det)=0 v(det_b)={0.9*vtrial}
.ic v(xcore.xrectifier.v1)={0.3*vtrial} v(xcore.xrectifier.v2)={0.6*vtrial}
.ic v(xcore.xrectifier.gn1)={0.18*vtrial} v(xcore.xrectifier.gp1)={0.12*vtrial}
.ic v(xcore.xrectifier.gn2)={0.48*vtrial} v(xcore.xrectifier.gp2)={0.42*vtrial}
.ic v(xcore.xrectifier.gn3)={0.78*vtrial} v(xcore.xrectifier.gp3)={0.72*vtrial}

.else

* ==============================================================================
* Macro through a brown-out
* ==============================================================================

* supply and bias
* The input current and the bench load switch over 1 us each. The load draws
* nothing below 0.8 V.
vinput       input_on 0  pwl(0 0  100n 3  {t_off} 3  {t_off+1e-6} 0  {t_back} 0  {t_back+1e-6} 1)
binput       0 vstore  i = v(input_on)*max(0, pwl(v(vstore), {vlow}, {ilow}, {vhigh}, {ihigh}))
vdrain       drain_on 0  pwl(0 0  {t_off} 0  {t_off+1e-6} 1  {t_back-1e-6} 1  {t_back} 0)
bdrain       vstore 0  i = v(drain_on)*max(0, v(vstore) - 0.8)/2e3
cstore       vstore 0  2.2n

* stimulus, RF idle and clock behind 1 kohm
* The clock runs only around the two power-ups, because its edges set most
* of the run time, and the sequencer needs it only from the release of rst_n.
xsource      rf gnd  rf_source  pin_dbm={pin_dbm}  enable=0
vpulse       clk_pulse 0  pulse(0 {vrail} 250n 5n 5n 245n 500n)
vgate        clk_gate 0  pwl(0 0  {t_clock} 0  {t_clock+1e-6} 1  {t_off} 1  {t_off+1e-6} 0
+                             {t_again} 0  {t_again+1e-6} 1)
bclock       clk_src 0  v = v(clk_pulse)*v(clk_gate)
rclk         clk_src clk  1k

* device under test
* The sequencer's logic runs by co-simulation behind a kit buffer on the rail
* (benches/sequencer_cosim.sp). Only this run places it, so Icarus serves the
* deck's one run of the logic.
xdut         rf vstore vldo rst_n pgood gnd  eucrad_power
xseq         clk rst_n pgood vldo gnd  sequencer_cosim
xcpad        rf gnd  cparasitic  c=60f

* loads, 10 uA on the rail
rload        vldo 0  120k
cload        vldo 0  50p

.endif

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
* keep trtol at 7 with the XSPICE bridges in the circuit (ngspice cuts it to 1)
set xtrtol=7

* ------------------------------------------------------------------------------
* Core current at two held levels
* ------------------------------------------------------------------------------

set vlow  = 1.2
set vhigh = 1.8
* At slow gmin and source stepping failed at the low trial and the transient
* fallback stopped. A 1 Tohm shunt on every node lets gmin stepping converge,
* as in the power-up of system.sp.
option rshunt=1e12
save i(vhold)
set count = 0
foreach vt $vlow $vhigh
  alterparam vtrial = $vt
  reset
  tran 50p 300n 0 50p
  meas tran inet avg i(vhold) from=200n to=300n
  if $count = 0
    set ilow = $&inet
  end
  if $count = 1
    set ihigh = $&inet
  end
  let next = $count + 1
  set count = $&next
end
let i_low_ua  = 1e6*$ilow
let i_high_ua = 1e6*$ihigh
echo "i_low_ua = $&i_low_ua"
echo "i_high_ua = $&i_high_ua"

* ------------------------------------------------------------------------------
* Timeline
* ------------------------------------------------------------------------------
* The line through the two points is I = a - b*v, less the macro's draw of
* about 3 uA. A rise from v1 to v2 at k times that current takes
* (C/(k*b))*ln((k*a - 3 uA - k*b*v1)/(k*a - 3 uA - k*b*v2)). Both rises are
* taken to 1.9 V, above every rising threshold, and get 15 us for the LDO and
* the sequencer. The clock starts at 60% of each rise.

let slope = ($ilow - $ihigh)/($vhigh - $vlow)
let intercept = $ilow + slope*$vlow
let first_a = 3*intercept - 3e-6
let again_a = intercept - 3e-6
let t_first = (2.2e-9/(3*slope))*ln(first_a/(first_a - 3*slope*1.9))
let t_rise_again = (2.2e-9/slope)*ln((again_a - slope*0.8)/(again_a - slope*1.9))
let t_clock_s = 0.6*t_first
let t_off_s = t_first + 15e-6
let t_back_s = t_off_s + 25e-6
let t_again_s = t_back_s + 0.6*t_rise_again
let t_end_s = t_back_s + t_rise_again + 15e-6
let t_end_us = 1e6*t_end_s
echo "t_end_us = $&t_end_us"
set tclock = $&t_clock_s
set toff = $&t_off_s
set tback = $&t_back_s
set tagain = $&t_again_s
set tend = $&t_end_s

* ------------------------------------------------------------------------------
* Brown-out of the macro
* ------------------------------------------------------------------------------

alterparam phase  = 1
alterparam vlow   = $vlow
alterparam vhigh  = $vhigh
alterparam ilow   = $ilow
alterparam ihigh  = $ihigh
alterparam t_clock = $tclock
alterparam t_off   = $toff
alterparam t_back  = $tback
alterparam t_again = $tagain
reset

* With the RF idle, the isolated p-well junctions of rectifier stage 2 float
* at picoamperes, and at slow and fast the transient stopped there with
* 'timestep too small'. A 1 Tohm shunt on every node holds them, drawing
* under 3 pA from vstore. The shunt alone did not clear the stop in this
* deck, so the transient gets 100 Newton iterations a step instead of 10.
option rshunt=1e12
option itl4=100
save v(vstore) v(vldo) v(pgood) v(xdut.vref) v(xdut.ref_ok) v(xdut.det)
tran 10n $tend 0 20n uic

* up before the brown-out
meas tran pgood_first find v(pgood) at=$toff
let up_first = pgood_first gt 0.6

* depth of the brown-out and the re-rise
meas tran vstore_min_v   min  v(vstore)   from=$toff to=$tend
meas tran vstore_peak_v  max  v(vstore)
let t_last = $tend - 1e-6
meas tran refok_end      find v(xdut.ref_ok) at=$&t_last
meas tran det_end        find v(xdut.det)    at=$&t_last
meas tran pgood_end      find v(pgood)       at=$&t_last
meas tran vstore_end_v   find v(vstore)      at=$&t_last
meas tran vldo_v         avg  v(vldo)        from=$&t_last to=$tend
meas tran vref_end_v     find v(xdut.vref)   at=$&t_last
meas tran t_det_again    when v(xdut.det)=0.9 rise=1 td=$tback
meas tran t_pgood_again  when v(pgood)=0.6 rise=1 td=$tback
let ref_ok = refok_end gt 0.5*vstore_end_v
let det    = det_end gt 0.5*vstore_end_v
let pgood  = pgood_end gt 0.6
let t_det_again_us   = 1e6*(t_det_again - $tback)
let t_pgood_again_us = 1e6*(t_pgood_again - $tback)

echo "up_first = $&up_first"
echo "vstore_min_v = $&vstore_min_v"
echo "vstore_peak_v = $&vstore_peak_v"
echo "vstore_end_v = $&vstore_end_v"
echo "vref_end_v = $&vref_end_v"
echo "t_det_again_us = $&t_det_again_us"
echo "t_pgood_again_us = $&t_pgood_again_us"
echo "ref_ok = $&ref_ok"
echo "det = $&det"
echo "pgood = $&pgood"
echo "vldo_v = $&vldo_v"
.endc
.end
