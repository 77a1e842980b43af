EUCRAD model characterisation: rectifier with the RF input idle
* ------------------------------------------------------------------------------
* idle.sp    Rectifier current on the storage run's stairs, no RF
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp

* match with the source off
xsource  src 0   rf_source  enable=0
vin      src rf  0
xcpad    rf  0   cparasitic  c=60f

* storage node on the storage run's stairs
vhold    vstore 0  pwl(0 1.45 250u 1.45 350u 1.55 380u 1.55 480u 1.65 510u 1.65)
.ic v(@RECTIFIER@v1)={1.45/3} v(@RECTIFIER@v2)={2*1.45/3}
.ic v(@RECTIFIER@gn1)={0.6*1.45/3} v(@RECTIFIER@gp1)={0.4*1.45/3}
.ic v(@RECTIFIER@gn2)={1.6*1.45/3} v(@RECTIFIER@gp2)={1.4*1.45/3}
.ic v(@RECTIFIER@gn3)={2.6*1.45/3} v(@RECTIFIER@gp3)={2.4*1.45/3}

* core with its detector unbiased, as in the source run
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
tran 0.1u 510u 0 0.2u
wrdata @OUT@ i(vhold)
.endc

.end
