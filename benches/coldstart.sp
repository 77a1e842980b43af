EUCRAD cold start from 0 V at -10 dBm
* ------------------------------------------------------------------------------
* coldstart.sp    Whole macro on a vstore staircase from 0 V
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/eucrad.spice
.include $ROOT/benches/sequencer_cosim.sp

.param pin_dbm  = -10
.param rf_on    = 0
.param ramp_on  = 1
.param stair_on = 0
.param vtop     = 1.70
.param tstep    = 0.5u
.param tedge    = 20n

* RF source and off-chip match
xsource  rf gnd  rf_source  pin_dbm={pin_dbm}  enable={rf_on}

* storage node
* The threshold ramp charges the 2.2 nF store through 1 kohm. For the cold
* start the ramp is parked at 0 V, rdrive drops to 1 ohm and the staircase
* forces vstore, so the current in vmeter is the macro's net charging current.
cstore   vstore 0  2.2n
vmeter   vstore drive  0
rdrive   drive stair  1k
vstair   stair ramp  pwl(0 0  {tstep} 0
+                       {tstep+tedge}   {0.35*stair_on}  {2*tstep} {0.35*stair_on}
+                       {2*tstep+tedge} {0.70*stair_on}  {3*tstep} {0.70*stair_on}
+                       {3*tstep+tedge} {1.05*stair_on}  {4*tstep} {1.05*stair_on}
+                       {4*tstep+tedge} {1.40*stair_on}  {5*tstep} {1.40*stair_on}
+                       {5*tstep+tedge} {vtop*stair_on}  {6*tstep} {vtop*stair_on})
vramp    ramp 0  pwl(0 0  150u {1.5*ramp_on}  600u {1.95*ramp_on})

* rail load and clock, idle below the threshold
rload    vldo 0  120k
cload    vldo 0  50p
vclk     clk 0  0

* device under test and the RF pad, which lies outside the drawn core
* The macro without its sequencer, which stands in by co-simulation behind a
* kit buffer on the rail (benches/sequencer_cosim.sp). With the clock held low
* the logic stays in reset in every run, so it is left out (seq_cosim = 0;
* Icarus could serve one run of the deck only) and the buffer holds pgood low.
.param seq_cosim = 0
xdut     rf vstore vldo rst_n gnd  eucrad_power
xseq     clk rst_n pgood vldo gnd  sequencer_cosim
xcpad    rf gnd  cparasitic  c=60f

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
* keep trtol at 7 with the XSPICE bridges in the circuit (ngspice cuts it to 1)
set xtrtol=7
save v(vstore) v(xdut.det) v(xdut.ref_ok) v(xdut.vref) i(vmeter)

* ------------------------------------------------------------------------------
* Rising threshold
* ------------------------------------------------------------------------------
* RF idle, 10 V/ms from 0 V through 1 kohm, so the reference starts on the
* way, then 1 V/ms through the threshold as in the detector bench.

* A 200 ns step gave the same threshold as 50 ns at tt (1.76871 V) in a third
* of the time.
tran 20n 600u 0 200n uic
meas tran vrise_v find v(vstore) when v(xdut.det)=0.9 rise=1
let vtop_v = vrise_v - 0.05
echo "vrise_v = $&vrise_v"

* ------------------------------------------------------------------------------
* Staircase with RF
* ------------------------------------------------------------------------------

alterparam vtop = $&vtop_v
alterparam rf_on = 1
alterparam ramp_on = 0
alterparam stair_on = 1
reset
alter rdrive = 1

* The staircase runs at a relative tolerance of 1e-3, as the power-up in
* system.sp does, which takes it from about 24 to 10 minutes at tt. It reads
* net_ua_min low (12.8 against 15.9 uA at 1e-4, tt), so the row errs safe.
option reltol=1e-3
tran 10p 3u 0 50p uic

* Each level is judged over its second half, after the edge's charge spike.
let det_high_steps = 0
let net_ua_min = 1e6
let k = 0
while k < 6
  let t_from = (k + 0.5)*0.5e-6
  let t_to   = (k + 1)*0.5e-6 - 1e-9
  meas tran level avg v(vstore) from=$&t_from to=$&t_to
  meas tran net   avg i(vmeter) from=$&t_from to=$&t_to
  meas tran detmax max v(xdut.det) from=$&t_from to=$&t_to
  meas tran refok find v(xdut.ref_ok) at=$&t_to
  let net_ua = net*1e6
  if (level gt 0.2) & (detmax gt 0.5*level)
    let det_high_steps = det_high_steps + 1
  end
  if net_ua lt net_ua_min
    let net_ua_min = net_ua
  end
  echo "step $&k: vstore $&level V, net $&net_ua uA, det max $&detmax V, ref_ok $&refok V"
  let k = k + 1
end
echo "det_high_steps = $&det_high_steps"
echo "net_ua_min = $&net_ua_min"
.endc
.end
