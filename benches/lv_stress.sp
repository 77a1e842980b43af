EUCRAD lv device stress at 0 dBm
* ------------------------------------------------------------------------------
* lv_stress.sp    Clamped vstore and rectifier lv terminal voltages, 0 dBm
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/core.spice

.param pin_dbm = 0
.param vstart  = 2.1
.param vfirst  = {vdd < 1.6 ? 2.101 : (vdd > 2.0 ? 2.142 : 2.126)}

* first trial voltage of the search (V)
* The corners differ in vdd, which this deck does not use otherwise, so vdd
* selects the corner's start (1.4 V slow, 1.8 V tt, 2.2 V fast).
vfirst   first 0  {vfirst}

* source and match
xsource  rf 0  rf_source  pin_dbm={pin_dbm}

* storage node
* A source behind rhold holds vstore at each trial voltage.
cstore   vstore 0  2.2n
rhold    vstore hold  1
vhold    hold 0  {vstart}

* device under test
* The storage-domain blocks are joined as in eucrad, without the level shifter
* and the sequencer. Their lv devices sit on vldo (at most 1.28 V), so they are
* not at risk, and the sequencer would dominate the run time.
xcore       rf vstore vstore vref ib_det ref_ok det det_b 0  core
xreference  vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference
xclamp      vshunt vref ib_clamp ref_ok 0                    clamp
vclamp      vstore vshunt  0                                $ clamp current
xldo        vstore det vref ib_ldo vldo 0                    ldo
xmload_ls   ib_ls ib_ls 0 0  sg13_hv_nmos  w=1u  l=4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ level shifter bias input

* RF pad, outside the drawn core, and wire loads as in the macro
xcpad       rf      0  cparasitic  c=60f
xwvref      vref    0  cparasitic  c=20f
xwrefok     ref_ok  0  cparasitic  c=15f
xwdet       det     0  cparasitic  c=15f
xwdetb      det_b   0  cparasitic  c=15f
xwvstore    vstore  0  cparasitic  c=60f
xwvldo      vldo    0  cparasitic  c=40f

* rail with the 50 pF of the power-up run and no load, so the clamp carries
* the most current
crail    vldo 0  50p

* detector high, rectifier nodes at their share of vstore
.ic v(vstore)={vstart} v(det)={vstart} v(det_b)=0
.ic v(xcore.xrectifier.v1)={vstart/3} v(xcore.xrectifier.v2)={2*vstart/3}
.ic v(xcore.xrectifier.gn1)={0.6*vstart/3} v(xcore.xrectifier.gp1)={0.4*vstart/3}
.ic v(xcore.xrectifier.gn2)={1.6*vstart/3} v(xcore.xrectifier.gp2)={1.4*vstart/3}
.ic v(xcore.xrectifier.gn3)={2.6*vstart/3} v(xcore.xrectifier.gp3)={2.4*vstart/3}

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Search for the clamped voltage
* ------------------------------------------------------------------------------
* The 2.2 nF store moves by under 0.1 V/us, so a free run from a guess would
* need many microseconds. Held trials of 300 ns instead find the voltage at
* which the clamp takes all that the rectifier gives beyond the other blocks.
* The secant steps (Illinois form while bracketed) run on the log of that
* supply over the clamp current, which is near linear in vstore while the
* clamp current grows exponentially. The rectifier's gate filters settle in
* about 0.2 us, so each trial judges its last 100 ns. Trials stay within 1.9
* to 2.5 V.

* The search stops once the log ratio is within 0.05, a net current of 5% of
* the supply, which is about 1.5 mV of vstore at the clamp's 70 mV a decade.
* The figures are then read from that last trial. A search that ends outside
* the residual prints none. The first trial is held at the clamped voltage
* last found at the corner, and the second 25 mV from it on the side that its
* net current points to.

save i(vhold) i(vclamp) v(vstore)
save v(xcore.xrectifier.s1) v(xcore.xrectifier.s2) v(xcore.xrectifier.s3)
save v(xcore.xrectifier.v1) v(xcore.xrectifier.v2)
save v(xcore.xrectifier.gn1) v(xcore.xrectifier.gn2) v(xcore.xrectifier.gn3)
save v(xcore.xrectifier.gp1) v(xcore.xrectifier.gp2) v(xcore.xrectifier.gp3)
let first_v = @vfirst[dc]
set residual  = 0.05
set va = $&first_v
set vb = $va
set fa = 0
set fb = 0
set vp = $va
set fp = 0
set bracket   = 0
set converged = 0
set count     = 0
repeat 6
  if $count = 0
    set vt = $va
  end
  if $count = 1
    set vt = $vb
  end
  if $count > 1
    let vnext = ($vb) - ($fb)*(($vb) - ($va))/(($fb) - ($fa) + 1e-15)
    if vnext < 1.9
      let vnext = 1.9
    end
    if vnext > 2.5
      let vnext = 2.5
    end
    set vt = $&vnext
  end

  alterparam vstart = $vt
  reset
  tran 50p 300n 0 50p
  meas tran inet   avg i(vhold)  from=200n to=300n
  meas tran ishunt avg i(vclamp) from=200n to=300n
  let supply_ua = 1e6*(inet + ishunt)
  let clamp_ua  = 1e6*ishunt
  echo "trial at $vt V: clamp $&clamp_ua uA, supply $&supply_ua uA"
  if clamp_ua < 1e-6
    let clamp_ua = 1e-6
  end
  if supply_ua > 1e-3
    let ratio = ln(supply_ua/clamp_ua)
  else
    let ratio = -20
  end
  set ft = $&ratio

  if $count = 0
    set fa = $ft
    let side = $ft
    if side > 0
      let vnext = $va + 0.025
    else
      let vnext = $va - 0.025
    end
    set vb = $&vnext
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
    end
    if sign < 0
      set bracket = 1
    end
    set vb = $vt
    set fb = $ft
  end
  let next = $count + 1
  set count = $&next

  let size = abs($ft)
  if size < $residual
    set converged = 1
    break
  end
  set vp = $vt
  set fp = $ft
end
echo "trials = $count"

if $converged = 0
  echo "search ended outside its residual after $count trials, no figures"
  quit 1
end

* ------------------------------------------------------------------------------
* Clamped voltage
* ------------------------------------------------------------------------------
* The figure is the higher of the secant root through the last two trials (the
* trial itself where the first one met the residual) and the highest vstore of
* the last trial, which the 1 ohm hold keeps within 0.1 mV of the trial.

let vstart_v = ($vt) - ($ft)*(($vt) - ($vp))/(($ft) - ($fp) + 1e-15)
meas tran vstore_held max v(vstore) from=200n to=300n
let vstore_max_v = vstore_held
if vstart_v > vstore_held
  let vstore_max_v = vstart_v
end
echo "vstart_v = $&vstart_v"
echo "vstore_max_v = $&vstore_max_v"

* ------------------------------------------------------------------------------
* lv terminal pairs
* ------------------------------------------------------------------------------
* Every lv MOS of the rectifier, terminals as in the netlist (d g s b), judged
* over the last trial's final 100 ns (90 RF cycles). With 50 ps steps the
* sampled peak of a 0.55 V swing reads at most about 6 mV low.

let ground = 0*v(vstore)
let s1 = v(xcore.xrectifier.s1)
let s2 = v(xcore.xrectifier.s2)
let s3 = v(xcore.xrectifier.s3)
let v1 = v(xcore.xrectifier.v1)
let v2 = v(xcore.xrectifier.v2)
let v3 = v(vstore)
let gn1 = v(xcore.xrectifier.gn1)
let gn2 = v(xcore.xrectifier.gn2)
let gn3 = v(xcore.xrectifier.gn3)
let gp1 = v(xcore.xrectifier.gp1)
let gp2 = v(xcore.xrectifier.gp2)
let gp3 = v(xcore.xrectifier.gp3)

* stage 1
let d_xmn1 = ground
let g_xmn1 = gn1
let s_xmn1 = s1
let b_xmn1 = ground
let d_xmp1 = s1
let g_xmp1 = gp1
let s_xmp1 = v1
let b_xmp1 = v1
let d_xqn1 = gn1
let g_xqn1 = gn1
let s_xqn1 = ground
let b_xqn1 = ground
let d_xqp1 = gp1
let g_xqp1 = gp1
let s_xqp1 = v1
let b_xqp1 = v1

* stage 2
let d_xmn2 = v1
let g_xmn2 = gn2
let s_xmn2 = s2
let b_xmn2 = v1
let d_xmp2 = s2
let g_xmp2 = gp2
let s_xmp2 = v2
let b_xmp2 = v2
let d_xqn2 = gn2
let g_xqn2 = gn2
let s_xqn2 = v1
let b_xqn2 = v1
let d_xqp2 = gp2
let g_xqp2 = gp2
let s_xqp2 = v2
let b_xqp2 = v2

* stage 3
let d_xmn3 = v2
let g_xmn3 = gn3
let s_xmn3 = s3
let b_xmn3 = v2
let d_xmp3 = s3
let g_xmp3 = gp3
let s_xmp3 = v3
let b_xmp3 = v3
let d_xqn3 = gn3
let g_xqn3 = gn3
let s_xqn3 = v2
let b_xqn3 = v2
let d_xqp3 = gp3
let g_xqp3 = gp3
let s_xqp3 = v3
let b_xqp3 = v3

* largest pair, by stage and overall
let recent = time ge 200n
let lv_pair_max_v = 0
set worst = none
foreach stage 1 2 3
  let stage_max = 0
  foreach kind xmn xmp xqn xqp
    set dev = $kind$stage
    let pair_gs = vecmax(abs(g_$dev - s_$dev)*recent)
    let pair_gd = vecmax(abs(g_$dev - d_$dev)*recent)
    let pair_ds = vecmax(abs(d_$dev - s_$dev)*recent)
    let pair_gb = vecmax(abs(g_$dev - b_$dev)*recent)
    let pair_db = vecmax(abs(d_$dev - b_$dev)*recent)
    let pair_sb = vecmax(abs(s_$dev - b_$dev)*recent)
    foreach pair gs gd ds gb db sb
      let value = pair_$pair
      if value > stage_max
        let stage_max = value
      end
      if value > lv_pair_max_v
        let lv_pair_max_v = value
        set worst = "$dev $pair"
      end
    end
  end
  echo "lv_pair_stage{$stage}_v = $&stage_max"
end
echo "lv_pair_max_v = $&lv_pair_max_v"
echo "largest lv pair: $worst"
.endc
.end
