EUCRAD sensitivity at -18 dBm
* ------------------------------------------------------------------------------
* sensitivity.sp    Storage margin over the rising threshold at -18 dBm
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/core.spice
.include $ROOT/circuits/eucrad.spice
.include $ROOT/benches/sequencer_cosim.sp

.param pin_dbm = -18
.param vtrial  = 1.6
.param guess   = {vdd < 1.6 ? 0.378 : (vdd > 2.0 ? 0.952 : 0.836)}

* steady point of the corner as last found (V)
* The corners differ in vdd, which this deck does not use otherwise, so vdd
* selects the corner's first trial (1.4 V slow, 1.8 V tt, 2.2 V fast).
vguess   guess 0  {guess}

* source and match
xsource  src gnd  rf_source  pin_dbm={pin_dbm}
vin      src rf  0

* storage node held at the trial voltage
* The 2.2 nF store settles in milliseconds, so a source holds vstore and a
* secant search finds the voltage at which the net current into it is zero.
* The rectifier's stage and gate nodes start at their share of the trial
* voltage.
cstore   vstore 0  2.2n
vhold    vstore 0  {vtrial}
* The core is simulated from its flat extraction, in which the rectifier's
* nets are named xrectifier_v1 and so on. signoff maps schematic names only
* below a core placed at the top of the deck, not inside eucrad, so these
* lines name the extracted nets and the deck does not run with --schematic.
.ic v(xdut.xcore.xrectifier_v1)={vtrial/3} v(xdut.xcore.xrectifier_v2)={2*vtrial/3}
.ic v(xdut.xcore.xrectifier_gn1)={0.6*vtrial/3} v(xdut.xcore.xrectifier_gp1)={0.4*vtrial/3}
.ic v(xdut.xcore.xrectifier_gn2)={1.6*vtrial/3} v(xdut.xcore.xrectifier_gp2)={1.4*vtrial/3}
.ic v(xdut.xcore.xrectifier_gn3)={2.6*vtrial/3} v(xdut.xcore.xrectifier_gp3)={2.4*vtrial/3}

* clock low, no rail load
vclk     clk 0  0

* device under test and the RF pad, which lies outside the drawn core
* The macro without its sequencer, which stands in by co-simulation behind a
* kit buffer on the rail (benches/sequencer_cosim.sp). With the clock held low
* the logic stays in reset in every run, so it is left out (seq_cosim = 0;
* Icarus could serve one run of the deck only) and the buffer holds pgood low.
.param seq_cosim = 0
xdut     rf vstore vldo rst_n pgood gnd  eucrad_power
xseq     clk rst_n pgood vldo gnd  sequencer_cosim
xcpad    rf gnd  cparasitic  c=60f

* detector from power-up
* Every trial starts with the detector low. It rises within the trial only if
* the held vstore passes the rising threshold, and the LDO current then counts.
.ic v(xdut.det)=0 v(vldo)=0 v(rst_n)=0

* reference started
* At most trial voltages the operating point fails gmin and source stepping,
* and the transient fallback leaves the reference part-way through its start,
* with the kick on and vref at 0.2 to 0.7 V, drawing about 0.5 uA less than
* the started reference. Where Newton converges it finds the started state, so
* held trials between 1.02 and 1.15 V fell in either state. These lines hold
* the state of a reference that started long ago (kick capacitor charged, unit
* gate and vref at their tt values, vref kept below the trial voltage), with
* which the operating point converges.
.ic v(xdut.xreference.kick_g)={vtrial} v(xdut.xreference.g)={min(0.51, vtrial - 0.3)}
.ic v(xdut.vref)={min(0.86, vtrial - 0.03)}

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
* keep trtol at 7 with the XSPICE bridges in the circuit (ngspice cuts it to 1)
set xtrtol=7
save i(vhold)

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* Trial 1 is held at the corner's steady point as last found, trial 2 is a
* Newton step from it along a slope of 40 uA/V, and the rest are secant steps
* (Illinois form while bracketed). i(vhold) is the net current into vstore.
* Trials stay within 0.3 to 3.0 V.

* With the reference started, the net current at tt is negative from 0.85 to
* 1.15 V and crosses zero near 0.836 V, where it falls by about 4 uA/V. At
* fast it crosses near 0.952 V, and at slow the steady point lies below the
* voltage at which the reference runs. The search stops either once that
* current is within 30 nA or once a sign change is held within 10 mV, and
* gives up after five trials. The margin is then known to 10 mV, against a
* distance of at least 0.8 V to the row's limit. The assumed slope of 40 uA/V
* keeps trial 2 within a few mV of trial 1.

let guess_v   = @vguess[dc]
set guess     = $&guess_v
set slope     = 40e-6
set residual  = 30e-9
set window    = 10e-3
set va = $guess
set vb = $guess
set fa = 0
set fb = 0
set vp = $guess
set fp = 0
set bracket   = 0
set converged = 0
set count     = 0
repeat 5
  if $count = 0
    set vt = $guess
  end
  if $count = 1
    let vnext = ($va) + ($fa)/($slope)
  end
  if $count > 1
    let vnext = ($vb) - ($fb)*(($vb) - ($va))/(($fb) - ($fa) + 1e-15)
  end
  if $count > 0
    if vnext < 0.3
      let vnext = 0.3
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
  if $bracket = 1
    let width = abs(($vb) - ($va))
    if width < $window
      set converged = 2
      break
    end
  end
  set vp = $vt
  set fp = $ft
end

* ------------------------------------------------------------------------------
* Margin
* ------------------------------------------------------------------------------
* A search that ends on its residual takes the Newton step along the assumed
* slope after its first trial and the secant root through its last two trials
* after more, and one that ends on its window takes the secant root through the
* sign change. The margin is
* taken against the nominal rising threshold of 1.75 V, since the detector's
* own threshold is measured by its own testbench.

echo "trials = $count"
if $converged > 0
  if $count = 1
    let vroot = ($vt) + ($ft)/($slope)
  else
    let vroot = ($vt) - ($ft)*(($vt) - ($vp))/(($ft) - ($fp) + 1e-15)
  end
  if $converged = 2
    let vroot = ($vb) - ($fb)*(($vb) - ($va))/(($fb) - ($fa) + 1e-15)
  end
  let vstore_v = vroot
  let margin_v = vroot - 1.75
  echo "vstore_v = $&vstore_v"
  echo "margin_v = $&margin_v"
else
  echo "search ended outside its residual after $count trials, no margin"
end
.endc

.end
