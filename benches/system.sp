EUCRAD whole-circuit power-up at -10 dBm
* ------------------------------------------------------------------------------
* system.sp    Whole-macro power-up from just below the rising threshold
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/eucrad.spice
.include $ROOT/benches/sequencer_cosim.sp

.param pin_dbm  = -10
.param rf_on    = 0
.param clk_on   = 0
.param clk_amp  = {vrail*clk_on}
.param vstart   = 1.60
.param rramp    = 1k
.param seq_cosim = 0

* RF source and off-chip match
xsource  rf gnd  rf_source  pin_dbm={pin_dbm}  enable={rf_on}

* storage node and threshold ramp
cstore   vstore 0  2.2n
rramp    vstore ramp  {rramp}
vramp    ramp 0  pwl(0 {vstart}  300u {vstart+0.3})

* vstore held at the ramp's start through the operating point and the first
* 10 ps, then let go: the start holds even where ngspice falls back to a
* transient operating point, which drops the .ic below
vhold    hold 0  pwl(0 1  10p 0)
shold    vstore ramp hold 0  hold_sw
.model hold_sw sw vt=0.5 vh=0 ron=1 roff=1e15

* rail load
rload    vldo 0  120k
cload    vldo 0  50p

* clock behind 1 kohm
vclk     clk_src 0  pulse(0 {clk_amp} 250n 5n 5n 245n 500n)
rclk     clk_src clk  1k

* device under test and the RF pad, which lies outside the drawn core
* The macro without its sequencer, whose logic runs by co-simulation behind a
* kit buffer on the rail (benches/sequencer_cosim.sp); sequencer_tran and
* quiescent keep the kit-cell sequencer.
xdut     rf vstore vldo rst_n pgood gnd  eucrad_power
xseq     clk rst_n pgood vldo gnd  sequencer_cosim
xcpad    rf gnd  cparasitic  c=60f

* detector state below the threshold
.ic v(vstore)={vstart} v(xdut.det)=0 v(xdut.det_b)={vstart} v(vldo)=0 v(rst_n)=0

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
* With XSPICE devices in the circuit ngspice cuts trtol from 7 to 1 unless
* xtrtol is set; keep the time-step control of the kit-cell runs.
set xtrtol=7
save v(vstore) v(vldo) v(pgood) v(clk) v(xdut.det) v(rst_n)

* rising threshold: RF idle, clock stopped, 1 V/ms ramp through 1 kohm as in
* the detector bench
tran 50n 300u 0 100n
meas tran vrise_v find v(vstore) when v(xdut.det)=0.9 rise=1
let vstart_v = vrise_v - 0.02
echo "vrise_v = $&vrise_v"
set vrise = $&vrise_v

* power-up: operating point 20 mV below the threshold, then 10 us of RF
alterparam vstart = $&vstart_v

* The power-up runs at a relative tolerance of 1e-3. At 1e-4 its 10 us take
* about 70 minutes at tt. Over the first 0.5 us at tt, 1e-3 read the charging
* current about 10% low, which makes the timeline late, not early.
alterparam rf_on = 1
alterparam clk_on = 1
* the sequencer's logic, which Icarus runs once per process, in this run alone
alterparam seq_cosim = 1
reset
option reltol=1e-3

* At slow, the clamp's pA divider stops gmin stepping, and the transient
* operating point that ngspice falls back to leaves the reference in its
* start-up kick, about 130 mV high, so det never rose. A 1 Tohm shunt on every
* node lets gmin stepping converge. It draws under 2 pA from vstore.
option rshunt=1e12
alter rramp = 1e12
tran 10p 10u 0 50p

meas tran vldo_v      find v(vldo)  at=10u
meas tran pgood_v     find v(pgood) at=10u
meas tran vldo_peak_v max  v(vldo)
meas tran vstore_peak_v max v(vstore)
* With RF applied, vstore's ripple can trip the detector before the mean
* passes the threshold measured on the idle ramp (slow corner), so the
* crossing and the decision time may not exist. Both are listed as measures
* that may fail, and vstore_det_v gives the level at which det rose.
meas tran t_threshold when v(vstore)=$vrise rise=1
meas tran decision_s  trig v(vstore) val=$vrise rise=1 targ v(xdut.det) val=0.9 rise=1
meas tran vstore_det_v find v(vstore) when v(xdut.det)=0.9 rise=1
meas tran t_det       when v(xdut.det)=0.9 rise=1
meas tran t_vldo09    when v(vldo)=0.9 rise=1
meas tran t_release   when v(rst_n)=0.6 rise=1
meas tran t_pgood     when v(pgood)=0.6 rise=1

* highest pgood before the release of rst_n, and the rail's climb from 0.9 V
* to the bottom of its window (R24)
* With the logic co-simulated, pgood before the release shows the kit buffer
* against pgood_hold's clamp. The pgood_hold bench holds the clamp against the
* kit-cell flip-flops on a rising rail.
meas tran pgood_pre_release_v max v(pgood) from=0 to=$&t_release
meas tran t_vldo112   when v(vldo)=1.12 rise=1
let t_vldo_0912_us = (t_vldo112 - t_vldo09)*1e6
echo "pgood_pre_release_v = $&pgood_pre_release_v"
echo "t_vldo_0912_us = $&t_vldo_0912_us"

let t_det_us       = t_det*1e6
let t_vldo09_us    = t_vldo09*1e6
let t_release_us   = t_release*1e6
let t_pgood_us     = t_pgood*1e6
echo "t_det_us = $&t_det_us"
echo "t_vldo09_us = $&t_vldo09_us"
echo "t_release_us = $&t_release_us"
echo "t_pgood_us = $&t_pgood_us"
wrdata system_waves.txt v(vstore) v(vldo) v(pgood)
echo "vldo_v = $&vldo_v"
echo "pgood_v = $&pgood_v"
echo "vldo_peak_v = $&vldo_peak_v"
echo "vstore_peak_v = $&vstore_peak_v"

* clock edges from release to power-good
let clk_v = v(clk)
let n = length(clk_v)
let before = clk_v[0,n-2]
let after = clk_v[1,n-1]
let t = time[1,n-1]
let edge = (before lt 0.5) * (after ge 0.5) * (t gt t_release) * (t le t_pgood)
let release_cycles = mean(edge)*length(edge)
echo "release_cycles = $&release_cycles"
.endc
.end
