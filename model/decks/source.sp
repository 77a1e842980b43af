EUCRAD model characterisation: match and rectifier into a held storage node
* ------------------------------------------------------------------------------
* source.sp    Rectifier current at one input power and storage voltage
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp

.param pin_dbm = @PIN_DBM@
.param vtrial  = @VTRIAL@
.param vop     = {min(vtrial, 1.5)}

* source and match
xsource  src 0   rf_source  pin_dbm={pin_dbm}
vin      src rf  0
xcpad    rf  0   cparasitic  c=60f

* storage node held at the trial voltage
* As in the efficiency search, the operating point is taken at no more than
* 1.5 V with the stage nodes at their share, and vhold then ramps to the trial.
vhold    vstore 0  pwl(0 {vop} 30n {vtrial})
.ic v(@RECTIFIER@v1)={vop/3} v(@RECTIFIER@v2)={2*vop/3}
.ic v(@RECTIFIER@gn1)={0.6*vop/3} v(@RECTIFIER@gp1)={0.4*vop/3}
.ic v(@RECTIFIER@gn2)={1.6*vop/3} v(@RECTIFIER@gp2)={1.4*vop/3}
.ic v(@RECTIFIER@gn3)={2.6*vop/3} v(@RECTIFIER@gp3)={2.4*vop/3}

* core with its detector unbiased
* vsense, vref, ib_det and ref_ok at ground leave the divider and comparator
* without current, so vhold carries the rectifier's current alone. The
* detector's own current is counted in the storage run.
xcore    rf vstore 0 0 0 0 det det_b 0  core

* rshunt puts 1 Tohm from every node to ground, about 2 pA a node. The
* unbiased detector's gates have no DC path, and without it the operating point
* failed to converge at the slow corner for the lowest trials.
.options method=gear reltol=1e-4 chgtol=1e-16 rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vhold)
tran 20p 300n 150n 20p
wrdata @OUT@ i(vhold)
.endc

.end
