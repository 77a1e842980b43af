* ------------------------------------------------------------------------------
* core_held.sp    Drawn core held at a trial voltage, -10 dBm
* ------------------------------------------------------------------------------
* Included by core_efficiency.sp and core_charge.sp, which set pin_dbm, rstore,
* vtrial and vop.

* source and match
xsource  src gnd  rf_source  pin_dbm={pin_dbm}
vin      src rf  0

* storage node held at the trial voltage
* The 2.2 nF store settles in milliseconds, so a source holds vstore and a
* secant search finds the voltage at which the net current into it is zero.
* The operating point is taken at no more than 1.5 V, below every corner's
* rising threshold, and the source then ramps to the trial voltage in 30 ns.
* Near the threshold the detector's operating point is bistable, and at slow
* it failed to converge at 1.73 V. The rectifier's stage and gate nodes start
* at their share of the starting voltage.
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
* Every trial starts with the detector low. It rises within the trial only if
* the held vstore passes the rising threshold, and the LDO current then counts.
.ic v(det)=0 v(vldo)=0 v(rst_n)=0
