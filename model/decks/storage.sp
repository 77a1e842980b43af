EUCRAD model characterisation: storage-domain current and detector thresholds
* ------------------------------------------------------------------------------
* storage.sp    Staircase and 1 V/ms ramp of vstore with the RF input idle
* ------------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/fixture.sp

* match with the source off
xsource  src 0   rf_source  enable=0
vin      src rf  0

* storage node
* Power-up from 0 V with every node discharged (uic), as the operating point
* can find the reference in a wrong state. Three stairs below every rising
* threshold then give the quiescent current, and a 1 V/ms ramp to 1.95 V and
* back to 1.30 V gives both thresholds, as in the detector bench. The first
* stair is 150 us long, as vref was still settling 30 us after the power-up
* ramp at the slow corner.
* vmeter carries the macro's current alone, not that of the 2.2 nF.
vramp    ramp 0  pwl(0 0 100u 1.45 250u 1.45 350u 1.55 380u 1.55 480u 1.65 510u 1.65 810u 1.95 830u 1.95 1480u 1.30)
rramp    ramp cap  10
cstore   cap  0    2.2n
vmeter   cap  vstore  0

* storage domain and level shifter
xcore       rf vstore vstore vref ib_det ref_ok det det_b 0  core
xreference  vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference
xclamp      vstore vref ib_clamp ref_ok 0                    clamp
xldo        vstore det vref ib_ldo vldo 0                    ldo
xshifter    det det_b ib_ls vldo rst_n 0                     level_shifter
cvldo       vldo   0  50p

* pad and top-level wire loads
xcpad       rf     0  cparasitic  c=60f
xwvref      vref   0  cparasitic  c=20f
xwrefok     ref_ok 0  cparasitic  c=15f
xwdet       det    0  cparasitic  c=15f
xwdetb      det_b  0  cparasitic  c=15f
xwrst       rst_n  0  cparasitic  c=10f
xwvstore    vstore 0  cparasitic  c=60f
xwvldo      vldo   0  cparasitic  c=40f

.options method=gear reltol=1e-4 chgtol=1e-16

* The detector's trip at slow stopped a 0.2 us step with 'timestep too
* small' at an isolated-well diode, so the step is held to 0.1 us. Against
* 50 ns that moved both thresholds by under 0.01 mV at tt and slow.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vstore) i(vmeter) v(det) v(vref)
tran 0.1u 1480u 0 0.1u uic
wrdata @OUT@ v(vstore) i(vmeter) v(det) v(vref)
.endc

.end
