EUCRAD rectifier stage current against stage voltage
* ------------------------------------------------------------------------------
* rectifier_stage.sp    Output current and slope of one doubler stage
* ------------------------------------------------------------------------------

* The stage repeats the devices of the rectifier's first stage between two held
* rails. The 0.55 V peak drive is the rf amplitude of the -10 dBm steady state
* at tt. The chain is stable only where the output current falls as the stage
* voltage rises, so the slope is printed with its sign.

.param vpeak  = 0.55
.param vstage = 0.47

* drive and stage rails
vrf      drive 0  sin(0 {vpeak} 900meg)
rsource  drive rf  50
vlow     low 0  0
vhigh    high 0  {vstage}

* stage under test
xcc      rf   s     cap_cmim  w=20u  l=20u
xmn      low  high  s     low   sg13_lv_nmos  w=1.5u  l=0.13u
xmp      s    low   high  high  sg13_lv_pmos  w=3u    l=0.13u
xws      s    0     cparasitic  c=4f

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vhigh) i(vrf) v(rf)

* The last of 18 cycles is measured. i(vhigh) is positive when the stage
* delivers into the upper rail.

* 0.42 V a stage
alterparam vstage = 0.42
reset
tran 5p 20n 0 10p
meas tran ilow avg i(vhigh) from=18.8889n to=20n
set low = $&ilow

* 0.47 V a stage
alterparam vstage = 0.47
reset
tran 5p 20n 0 10p
meas tran imid avg i(vhigh) from=18.8889n to=20n
let pin = -v(rf)*i(vrf)
meas tran pmid avg pin from=18.8889n to=20n
set mid = $&imid
set power = $&pmid

* 0.52 V a stage
alterparam vstage = 0.52
reset
tran 5p 20n 0 10p
meas tran ihigh avg i(vhigh) from=18.8889n to=20n
set high = $&ihigh

let i_047_ua        = 1e6*$mid
let slope_ua_v     = 1e6*($high - $low)/0.1
let efficiency_pct = 100*0.47*$mid/$power
echo "i_047_ua = $&i_047_ua"
echo "slope_ua_v = $&slope_ua_v"
echo "efficiency_pct = $&efficiency_pct"
.endc

.end
