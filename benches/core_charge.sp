EUCRAD core charge current at 1.73 V, -10 dBm into 80 kohm
* ------------------------------------------------------------------------------
* core_charge.sp    Drawn core's charge current at 1.73 V
* ------------------------------------------------------------------------------

.include $ROOT/benches/fixture.sp
.include $ROOT/circuits/reference.spice
.include $ROOT/circuits/clamp.spice
.include $ROOT/circuits/ldo.spice
.include $ROOT/circuits/level_shifter.spice

.param pin_dbm = -10
.param rstore  = 80k
.param vtrial  = 1.73
.param vop     = {min(vtrial, 1.5)}

* source and match
xsource  src gnd  rf_source  pin_dbm={pin_dbm}
vin      src rf  0

* storage node held at 1.73 V
* As in the efficiency bench's first trial, the operating point is taken at
* 1.5 V and the source then ramps to 1.73 V in 30 ns, because near the
* threshold the detector's operating point is bistable and at slow it failed
* to converge at 1.73 V. The rectifier's stage and gate nodes start at their
* share of the starting voltage.
cstore   vstore 0  2.2n
rload    vstore 0  {rstore}
vhold    vstore 0  pwl(0 {vop} 30n {vtrial})
.ic v(xcore.xrectifier.v1)={vop/3} v(xcore.xrectifier.v2)={2*vop/3}
.ic v(xcore.xrectifier.gn1)={0.6*vop/3} v(xcore.xrectifier.gp1)={0.4*vop/3}
.ic v(xcore.xrectifier.gn2)={1.6*vop/3} v(xcore.xrectifier.gp2)={1.4*vop/3}
.ic v(xcore.xrectifier.gn3)={2.6*vop/3} v(xcore.xrectifier.gp3)={2.4*vop/3}

* device under test
* The storage domain and the level shifter as in the top level. The sequencer
* is left out, because the rail stays off below the rising threshold.
xcore       rf vstore vstore vref ib_det ref_ok det det_b gnd  core
xreference  vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok gnd  reference
xclamp      vstore vref ib_clamp ref_ok gnd                    clamp
xldo        vstore det vref ib_ldo vldo gnd                    ldo
xshifter    det det_b ib_ls vldo rst_n gnd                     level_shifter

* RF pad and top-level wire loads
* The pad lies outside the drawn core, so its load is added here as in the
* rectifier's schematic.
xcpad       rf     gnd  cparasitic  c=60f
xwvref      vref   gnd  cparasitic  c=20f
xwrefok     ref_ok gnd  cparasitic  c=15f
xwdet       det    gnd  cparasitic  c=15f
xwdetb      det_b  gnd  cparasitic  c=15f
xwrst       rst_n  gnd  cparasitic  c=10f
xwvstore    vstore gnd  cparasitic  c=60f
xwvldo      vldo   gnd  cparasitic  c=40f

* detector from power-up
.ic v(det)=0 v(vldo)=0 v(rst_n)=0

.options method=gear reltol=1e-4 chgtol=1e-16

.control
set num_threads=1
save i(vhold)

* ------------------------------------------------------------------------------
* Charge current
* ------------------------------------------------------------------------------
* The efficiency bench's first trial alone. The load's 21.6 uA at 1.73 V is
* added back to the net current into vstore.

tran 20p 300n 0 20p
meas tran inet avg i(vhold) from=200n to=300n
let i_rise_ua = 1e6*(inet + 1.73/80e3)
echo "i_rise_ua = $&i_rise_ua"
.endc

.end
