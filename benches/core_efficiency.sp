EUCRAD core efficiency at -10 dBm into 80 kohm
* ------------------------------------------------------------------------------
* core_efficiency.sp    Drawn core's efficiency at -10 dBm
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/reference.spice
.include $ROOT/circuits/clamp.spice
.include $ROOT/circuits/ldo.spice
.include $ROOT/circuits/level_shifter.spice

.param pin_dbm = -10
.param rstore  = 80k
.param vtrial  = 1.6
.param vop     = {min(vtrial, 1.5)}
.param chord   = {vdd < 1.6 ? 22.7 : (vdd > 2.0 ? 31.0 : 22.5)}

* chord slope of the net current from 1.73 V to the steady point (uA/V)
* The corners differ in vdd, which this deck does not use otherwise, so vdd
* selects the corner's slope (1.4 V slow, 1.8 V tt, 2.2 V fast).
vchord   chord 0  {chord}

* held core
.include $ROOT/benches/core_held.sp

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save i(vhold) i(vin) v(rf) v(det)

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* Trial 1 holds vstore at 1.73 V and also gives the charge current. Trial 2 is
* a Newton step from it along the corner's chord slope, the rest are secant
* steps (Illinois form while bracketed). i(vhold) is the net current into
* vstore. Trials stay within 1.0 to 3.0 V, outside which the held stage nodes
* start far from any state the macro can reach.

* The search stops once the net current is within 0.1 uA, and gives up after
* six trials. Near the slow steady point the net current fell by 16 uA/V, the
* shallowest slope met at the three corners, so that residual is at most 6 mV
* of vstore and 0.25 points of efficiency. A search that ends outside it prints
* no efficiency.

let chord_a_v = 1e-6*@vchord[dc]
set slope     = $&chord_a_v
set residual  = 0.1e-6
set va = 1.73
set vb = 1.73
set fa = 0
set fb = 0
set vp = 1.73
set fp = 0
set bracket   = 0
set converged = 0
set count     = 0
repeat 6
  if $count = 0
    set vt = 1.73
  end
  if $count = 1
    let vnext = 1.73 + ($fa)/($slope)
  end
  if $count > 1
    let vnext = ($vb) - ($fb)*(($vb) - ($va))/(($fb) - ($fa) + 1e-15)
  end
  if $count > 0
    if vnext < 1.0
      let vnext = 1.0
    end
    if vnext > 3.0
      let vnext = 3.0
    end
    set vt = $&vnext
  end

  alterparam vtrial = $vt
  reset
  tran 20p 300n 0 20p
  meas tran inet avg i(vhold) from=200n to=300n
  set ft = $&inet
  let number = $count + 1
  echo "trial $&number at $vt V: net current $ft A"

  if $count = 0
    set irise = $ft
    set va = $vt
    set fa = $ft
  end
  if $count = 1
    set vb = $vt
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

* ------------------------------------------------------------------------------
* Figures at the steady point
* ------------------------------------------------------------------------------
* The last trial's input power stands for the steady one, and the load power
* is taken at the secant root through the last two trials.

let i_rise_ua = 1e6*($irise + 1.73/80e3)
echo "i_rise_ua = $&i_rise_ua"
echo "trials = $count"

if $converged = 1
  if $count = 1
    let vroot = $vt
  else
    let vroot = ($vt) - ($ft)*(($vt) - ($vp))/(($ft) - ($fp) + 1e-15)
  end
  let prf = v(rf)*i(vin)
  meas tran pmacro avg prf from=200n to=300n
  meas tran vdet avg v(det) from=250n to=300n
  let pavail        = 1e-3*10^(-10/10)
  let pload         = vroot*vroot/80e3
  let vstore_v      = vroot
  let pce_pct       = 100*pload/pavail
  let match_pct     = 100*pmacro/pavail
  let rectifier_pct = 100*pload/pmacro
  let det           = vdet gt vroot/2
  echo "vstore_v = $&vstore_v"
  echo "pce_pct = $&pce_pct"
  echo "match_pct = $&match_pct"
  echo "rectifier_pct = $&rectifier_pct"
  echo "det = $&det"
else
  echo "search ended outside its residual after $count trials, no efficiency"
end
.endc

.end
