* ------------------------------------------------------------------------------
* fixture.sp    50 ohm 900 MHz source and off-chip L match
* ------------------------------------------------------------------------------

* The rectifier's input at -10 dBm is 1.99 kohm in parallel with 0.18 pF at tt
* and higher in resistance at slow. The values lie between the conjugate
* matches of the two, where the slow corner gains most. One set of values
* serves every corner, as the off-chip parts would.

.subckt rf_source rf gnd  pin_dbm=-10  enable=1
.param amplitude = {enable*sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
.param frequency = 900meg
.param lmatch    = 43.0n
.param cmatch    = 0.570p

* source
vrf      open gnd  sin(0 {amplitude} {frequency})
rsource  open src  50

* series capacitor
cseries  src rf  {cmatch}

* shunt coil, Q 30
lshunt   rf coil  {lmatch}
rcoil    coil gnd  {2*3.14159265*frequency*lmatch/30}

.ends rf_source
