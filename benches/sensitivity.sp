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
xdut     rf vstore vldo rst_n gnd  eucrad_power
xseq     clk rst_n pgood vldo gnd  sequencer_cosim
xcpad    rf gnd  cparasitic  c=60f

* detector from power-up
* Every trial starts with the detector low. It rises within the trial only if
* the held vstore passes the rising threshold, and the LDO current then counts.
.ic v(xdut.det)=0 v(vldo)=0 v(rst_n)=0

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
* keep trtol at 7 with the XSPICE bridges in the circuit (ngspice cuts it to 1)
set xtrtol=7
save i(vhold)

* ------------------------------------------------------------------------------
* Search
* ------------------------------------------------------------------------------
* Trials 1 and 2 bracket the root, the rest are secant steps (Illinois form
* while bracketed). i(vhold) is the net current into vstore. Trials stay within
* 0.3 to 3.0 V.

set va = 0.6
set vb = 1.2
set fa = 0
set fb = 0
set bracket = 0
set count = 0
repeat 4
  if $count = 0
    set vt = $va
  end
  if $count = 1
    set vt = $vb
  end
  if $count > 1
    let vnext = ($vb) - ($fb)*(($vb) - ($va))/(($fb) - ($fa) + 1e-15)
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
    end
    set vb = $vt
    set fb = $ft
  end
  let next = $count + 1
  set count = $&next
end

* ------------------------------------------------------------------------------
* Margin
* ------------------------------------------------------------------------------
* The margin is taken against the nominal rising threshold of 1.75 V, since the
* detector's own threshold is measured by its own testbench.

let vroot    = ($vb) - ($fb)*(($vb) - ($va))/(($fb) - ($fa) + 1e-15)
let vstore_v = vroot
let margin_v = vroot - 1.75
echo "vstore_v = $&vstore_v"
echo "margin_v = $&margin_v"
.endc

.end
