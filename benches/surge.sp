EUCRAD strong cold start from 0 V at 0 dBm
* ------------------------------------------------------------------------------
* surge.sp    Macro cold start from 0 V at 0 dBm's current
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/eucrad.spice
.include $ROOT/benches/sequencer_cosim.sp

* A transient of the macro from 0 V with the RF on would need some 30 us of
* 900 MHz steps. The deck therefore holds vstore at three levels with the core
* alone at 0 dBm and measures the current that the core delivers. The macro
* then starts from 0 V with the RF off, fed by a bench current source that
* follows those points (linear between them and beyond, since the rectifier
* is close to a Thevenin source). The source stands for the rectifier, so the
* detector's own draw (under 0.1 uA) is counted twice, a small error against
* 150 uA.

.param phase    = 0
.param seq_cosim = 1
.param pin_dbm  = 0
.param vtrial   = 1.2
.param vlow     = 1.2
.param vmid     = 1.7
.param vhigh    = 2.2
.param ilow     = 0
.param imid     = 0
.param ihigh    = 0

.if (phase == 0)

* ==============================================================================
* Held trials
* ==============================================================================

* supply and bias
* The held source reaches the trial voltage from the rectifier's share of it
* in 30 ns. The reference's bias outputs are loaded as their blocks load them.
cstore       vstore 0  2.2n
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
* Macro from 0 V
* ==============================================================================

* supply and bias
* The input current rises over 100 ns, as the RF would at switch-on.
vinput       input_on 0  pwl(0 0 100n 1)
binput       0 vstore  i = v(input_on)*max(0, pwl(v(vstore), {vlow}, {ilow}, {vmid}, {imid}, {vhigh}, {ihigh}))
cstore       vstore 0  2.2n

* stimulus, RF idle and clock behind 1 kohm
xsource      rf gnd  rf_source  pin_dbm={pin_dbm}  enable=0
vclk         clk_src 0  pulse(0 {vrail} 250n 5n 5n 245n 500n)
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
* Core current at three held levels
* ------------------------------------------------------------------------------
* Each trial runs 150 ns and averages over its last 50 ns, after the
* rectifier's gate filters have settled at the two lower levels. The current
* at 2.2 V still rises then, and reads 1.1% low against a 300 ns trial at tt,
* which moves the peaks by under 5 mV.

set vlow  = 1.2
set vmid  = 1.7
set vhigh = 2.2
* At slow gmin and source stepping failed at the low trial and the transient
* fallback stopped. A 1 Tohm shunt on every node lets gmin stepping converge,
* as in the power-up of system.sp.
option rshunt=1e12
save i(vhold)
set count = 0
foreach vt $vlow $vmid $vhigh
  alterparam vtrial = $vt
  reset
  tran 50p 150n 0 50p
  meas tran inet avg i(vhold) from=100n to=150n
  if $count = 0
    set ilow = $&inet
  end
  if $count = 1
    set imid = $&inet
  end
  if $count = 2
    set ihigh = $&inet
  end
  let next = $count + 1
  set count = $&next
end
let i_low_ua  = 1e6*$ilow
let i_mid_ua  = 1e6*$imid
let i_high_ua = 1e6*$ihigh
echo "i_low_ua = $&i_low_ua"
echo "i_mid_ua = $&i_mid_ua"
echo "i_high_ua = $&i_high_ua"

* ------------------------------------------------------------------------------
* Cold start of the macro
* ------------------------------------------------------------------------------

alterparam phase = 1
alterparam vlow  = $vlow
alterparam vmid  = $vmid
alterparam vhigh = $vhigh
alterparam ilow  = $ilow
alterparam imid  = $imid
alterparam ihigh = $ihigh
reset

* With the RF idle, the isolated p-well junctions of rectifier stage 2 float
* at picoamperes, and at slow and fast the transient stopped there with
* 'timestep too small'. A 1 Tohm shunt on every node holds them, drawing
* under 3 pA from vstore.
option rshunt=1e12
save v(vstore) v(vldo) v(pgood) v(xdut.vref) v(xdut.ref_ok) v(xdut.det)
tran 10n 70u 0 20n uic

meas tran vstore_peak_v  max v(vstore)
meas tran vldo_peak_v    max v(vldo)
meas tran vref_peak_v    max v(xdut.vref)
meas tran vref_settled_v avg v(xdut.vref) from=65u to=70u
meas tran vstore_end_v   avg v(vstore)    from=65u to=70u
meas tran vldo_end_v     avg v(vldo)      from=65u to=70u
meas tran pgood_end      find v(pgood)    at=70u
meas tran t_det          when v(xdut.det)=0.9 rise=1
meas tran t_pgood        when v(pgood)=0.6 rise=1
let t_det_us   = 1e6*t_det
let t_pgood_us = 1e6*t_pgood
let pgood      = pgood_end gt 0.6

echo "vstore_peak_v = $&vstore_peak_v"
echo "vldo_peak_v = $&vldo_peak_v"
echo "vref_peak_v = $&vref_peak_v"
echo "vref_settled_v = $&vref_settled_v"
echo "vstore_end_v = $&vstore_end_v"
echo "vldo_end_v = $&vldo_end_v"
echo "t_det_us = $&t_det_us"
echo "t_pgood_us = $&t_pgood_us"
echo "pgood = $&pgood"
.endc
.end
