EUCRAD model reference: storage domain at a held storage voltage
* ------------------------------------------------------------------------------
* macro.sp    Net current into vstore at -10 dBm into 80 kohm
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp

.param pin_dbm = @PIN_DBM@
.param rstore  = @RSTORE@
.param vtrial  = @VTRIAL@
.param vop     = {min(vtrial, 1.5)}

* source and match
xsource  src 0   rf_source  pin_dbm={pin_dbm}
vin      src rf  0

* storage node held at the trial voltage
cstore   vstore 0  2.2n
rload    vstore 0  {rstore}
vhold    vstore 0  pwl(0 {vop} 30n {vtrial})
.ic v(@RECTIFIER@v1)={vop/3} v(@RECTIFIER@v2)={2*vop/3}
.ic v(@RECTIFIER@gn1)={0.6*vop/3} v(@RECTIFIER@gp1)={0.4*vop/3}
.ic v(@RECTIFIER@gn2)={1.6*vop/3} v(@RECTIFIER@gp2)={1.4*vop/3}
.ic v(@RECTIFIER@gn3)={2.6*vop/3} v(@RECTIFIER@gp3)={2.4*vop/3}

* storage domain and level shifter
* As in the top level without the sequencer, which sits on a rail that stays
* off below the rising threshold.
xcore       rf vstore vstore vref ib_det ref_ok det det_b 0  core
xreference  vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference
xclamp      vstore vref ib_clamp ref_ok 0                    clamp
xldo        vstore det vref ib_ldo vldo 0                    ldo
xshifter    det det_b ib_ls vldo rst_n 0                     level_shifter

* pad and top-level wire loads
xcpad       rf     0  cparasitic  c=60f
xwvref      vref   0  cparasitic  c=20f
xwrefok     ref_ok 0  cparasitic  c=15f
xwdet       det    0  cparasitic  c=15f
xwdetb      det_b  0  cparasitic  c=15f
xwrst       rst_n  0  cparasitic  c=10f
xwvstore    vstore 0  cparasitic  c=60f
xwvldo      vldo   0  cparasitic  c=40f

* detector from power-up
.ic v(det)=0 v(vldo)=0 v(rst_n)=0

* At slow gmin stepping failed even with a 1 Tohm shunt, and the transient
* fallback is refused, so a 100 Gohm shunt on every node lets the operating
* point converge. It draws about 15 pA from vstore, against microamps.
.options method=gear reltol=1e-4 chgtol=1e-16 rshunt=1e11

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vhold) v(det)
tran 20p 300n 150n 20p
wrdata @OUT@ i(vhold) v(det)
.endc

.end
