EUCRAD steady storage voltage at one input power and load
* ------------------------------------------------------------------------------
* sweep_efficiency.sp    Steady vstore and efficiency, one sweep point
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/reference.spice
.include $ROOT/circuits/clamp.spice
.include $ROOT/circuits/ldo.spice
.include $ROOT/circuits/level_shifter.spice

* sweep point
.param pin_dbm    = -10
.param rstore     = 80k
.param cpad       = 60f

* search
.param vfirst     = 1.3
.param vsecond    = 1.7
.param vfloor     = 1.0
.param vceiling   = 3.0
.param trials     = 6
.param step_share = 0.001
.param step_floor = 50u

.param det_high   = 0

* signoff takes a parameter as used only where it stands alone in braces.
.param det_start  = {det_high}
.param vtrial     = 1.6
.param vop        = {det_start > 0.5 ? vtrial : min(vtrial, 1.5)}

* Every value set per point is copied into the control section, where
* alterparam and --at overrides are both seen.
.csparam pin_dbm    = {pin_dbm}
.csparam rstore     = {rstore}
.csparam vfirst     = {vfirst}
.csparam vsecond    = {vsecond}
.csparam vfloor     = {vfloor}
.csparam vceiling   = {vceiling}
.csparam trials     = {trials}
.csparam step_share = {step_share}
.csparam step_floor = {step_floor}
.csparam det_start  = {det_start}

* source and match
xsource  src gnd  rf_source  pin_dbm={pin_dbm}
vin      src rf  0

* storage node held at the trial voltage
* As in the efficiency bench, a source holds vstore and a secant search finds
* the voltage at which the net current into it is zero. Below the rising
* threshold the operating point is taken at no more than 1.5 V and the source
* then ramps to the trial voltage in 30 ns. The rectifier's stage and gate
* nodes start at their share of the starting voltage.
cstore   vstore 0  2.2n
rload    vstore 0  {rstore}
vhold    vstore 0  pwl(0 {vop} 30n {vtrial})
.ic v(xcore.xrectifier.v1)={vop/3} v(xcore.xrectifier.v2)={2*vop/3}
.ic v(xcore.xrectifier.gn1)={0.6*vop/3} v(xcore.xrectifier.gp1)={0.4*vop/3}
.ic v(xcore.xrectifier.gn2)={1.6*vop/3} v(xcore.xrectifier.gp2)={1.4*vop/3}
.ic v(xcore.xrectifier.gn3)={2.6*vop/3} v(xcore.xrectifier.gp3)={2.4*vop/3}

* device under test
* The storage domain and the level shifter as in the top level. The sequencer
* is left out. With the clock held low it draws only leakage from the rail,
* and in the efficiency bench it takes most of the run time.
xcore       rf vstore vstore vref ib_det ref_ok det det_b gnd  core
xreference  vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok gnd  reference
xclamp      vshunt vref ib_clamp ref_ok gnd                    clamp
vclamp      vstore vshunt  0                                $ clamp current
xldo        vstore det vref ib_ldo vldo gnd                    ldo
xshifter    det det_b ib_ls vldo rst_n gnd                     level_shifter

* RF pad and top-level wire loads
* The pad lies outside the drawn core. Its load is a parameter, so the sweep
* can move the rectifier's input capacitance.
xcpad       rf     gnd  cparasitic  c={cpad}
xwvref      vref   gnd  cparasitic  c=20f
xwrefok     ref_ok gnd  cparasitic  c=15f
xwdet       det    gnd  cparasitic  c=15f
xwdetb      det_b  gnd  cparasitic  c=15f
xwrst       rst_n  gnd  cparasitic  c=10f
xwvstore    vstore gnd  cparasitic  c=60f
xwvldo      vldo   gnd  cparasitic  c=40f

* detector state
* Below the rising threshold every trial starts with the detector low, as in
* the efficiency bench. Points above it set det_high, so that each trial takes
* its operating point at the trial voltage with the detector high. A ramp from
* 1.5 V leaves vref about 0.1 V high for the whole trial, so the clamp stays
* off. The operating point did not converge at 2.05 V with the detector held
* low, nor at 2.2 V with det set high and det_b left free, so both detector
* outputs are set.
.if (det_start > 0.5)
.ic v(det)={vop} v(det_b)=0
.else
.ic v(det)=0 v(vldo)=0 v(rst_n)=0
.endif

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save i(vhold) i(vclamp) i(vin) v(rf) v(det)

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* Trials 1 and 2 start the search, the rest are secant steps (Illinois form
* while bracketed) kept within vfloor to vceiling. From the third trial on,
* the search stops once the next step is below step_share of the voltage, or
* below step_floor.
*
* Below the threshold the search runs on i(vhold), the net current into
* vstore. Above it the clamp current grows exponentially, and the secant
* steps run on the log of the supply over the clamp current, as in lv_stress.
* The supply is all that the clamp would have to take (the net current plus
* the clamp current), and the log is near linear in vstore.

set va = $&vfirst
set vb = $&vsecond
set vlow = $&vfloor
set vhigh = $&vceiling
set count_max = $&trials
set fa = 0
set fb = 0
set bracket = 0
set count = 0
repeat $count_max
  if $count = 0
    set vt = $va
  end
  if $count = 1
    set vt = $vb
  end
  if $count > 1
    let vnext = ($vb) - ($fb)*(($vb) - ($va))/(($fb) - ($fa) + 1e-15)
    if vnext < $vlow
      let vnext = $vlow
    end
    if vnext > $vhigh
      let vnext = $vhigh
    end
    set vt = $&vnext
  end

  alterparam vtrial = $vt
  reset
  tran 20p 300n 0 20p
  meas tran inet   avg i(vhold)  from=200n to=300n
  meas tran ishunt avg i(vclamp) from=200n to=300n
  let trial_ua = 1e6*inet
  let clamp_ua = 1e6*ishunt
  echo "trial at $vt V: net $&trial_ua uA"
  echo "clamp at $vt V: $&clamp_ua uA"
  set net_last = $&inet
  set ft = $&inet
  if det_start > 0.5
    let supply_ua = trial_ua + clamp_ua
    if clamp_ua < 1e-6
      let clamp_ua = 1e-6
    end
    if supply_ua > 1e-3
      let ratio = ln(supply_ua/clamp_ua)
    else
      let ratio = -20
    end
    set ft = $&ratio
  end

  if $count = 0
    set fa = $ft
  end
  if $count = 1
    set fb = $ft
    let sign = ($fa)*($fb)
    if sign < 0
      set bracket = 1
    end
  end
  if $count > 1
    let sign = ($ft)*($fb)
    if $bracket = 1
      if sign < 0
        set va = $vb
        set fa = $fb
      else
        let halved = ($fa)/2
        set fa = $&halved
      end
    else
      set va = $vb
      set fa = $fb
      if sign < 0
        set bracket = 1
      end
    end
    set vb = $vt
    set fb = $ft
  end
  let next = $count + 1
  set count = $&next

  if $count > 2
    let vnext = ($vb) - ($fb)*(($vb) - ($va))/(($fb) - ($fa) + 1e-15)
    let step = abs(vnext - $vb)
    let tolerance = step_share*$vb
    if tolerance < step_floor
      let tolerance = step_floor
    end
    if step < tolerance
      break
    end
  end
end

* ------------------------------------------------------------------------------
* Figures at the steady point
* ------------------------------------------------------------------------------
* The load power is taken at the secant root, the input power from the last
* trial. search_step_mv is the distance from the last trial to the root, by
* which the sweep judges whether the search has converged.

let vroot = ($vb) - ($fb)*(($vb) - ($va))/(($fb) - ($fa) + 1e-15)
let prf = v(rf)*i(vin)
meas tran pmacro avg prf from=200n to=300n
meas tran vdet avg v(det) from=250n to=300n
let pavail         = 1e-3*10^(pin_dbm/10)
let vstore_v       = vroot
let pload          = vroot*vroot/rstore
let pce_pct        = 100*pload/pavail
let match_pct      = 100*pmacro/pavail
let rectifier_pct  = 100*pload/pmacro
let search_step_mv = 1e3*abs(vroot - $vb)
let residual_ua    = 1e6*abs($net_last)
let det            = vdet gt vroot/2

echo "vstore_v = $&vstore_v"
echo "pce_pct = $&pce_pct"
echo "match_pct = $&match_pct"
echo "rectifier_pct = $&rectifier_pct"
echo "search_step_mv = $&search_step_mv"
echo "residual_ua = $&residual_ua"
echo "det = $&det"
.endc

.end
