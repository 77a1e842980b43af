EUCRAD rectifier stage current against stage voltage
* ------------------------------------------------------------------------------
* rectifier_stage.sp    Output current and slope of one doubler stage
* ------------------------------------------------------------------------------

* The stage repeats the devices of the rectifier's first stage between two held
* rails. The 0.57 V peak drive is the rf amplitude of the -10 dBm steady state
* at tt. The series chain is stable only where the output current falls as the
* stage voltage rises, so both slopes are printed with their sign.

.param vpeak  = 0.57
.param vstage = 0.47

* drive and stage rails
vrf      drive 0  sin(0 {vpeak} 900meg)
rsource  drive rf  50
vlow     low 0  0
vhigh    high 0  {vstage}

* stage under test
xcc      rf   s     cap_cmim      w=25u  l=25u
xmn      low  gn    s     low     sg13_lv_nmos  w=8u   l=0.13u
xmp      s    gp    high  high    sg13_lv_pmos  w=16u  l=0.13u
xrns     s    gn    0     rhigh   w=0.5u  l=75u
xrnt     high gn    0     rhigh   w=0.5u  l=300u
xqn      gn   gn    low   low     sg13_lv_nmos  w=2u   l=0.13u
xcnl     gn   low   cap_cmim      w=25u  l=25u
xcnh     gn   high  cap_cmim      w=25u  l=25u
xrps     s    gp    0     rhigh   w=0.5u  l=75u
xrpt     low  gp    0     rhigh   w=0.5u  l=300u
xqp      gp   gp    high  high    sg13_lv_pmos  w=2u   l=0.13u
xcpl     gp   low   cap_cmim      w=25u  l=25u
xcph     gp   high  cap_cmim      w=25u  l=25u
xws      s    0     cparasitic    c=4f

* The gate filters settle in about 0.3 us, so they start at their share.
.ic v(gn)={0.58*vstage} v(gp)={0.42*vstage}

.options method=gear reltol=1e-4

.control
set num_threads=1
save i(vhigh) i(vrf) v(rf)

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* The last of 180 cycles is measured. i(vhigh) is positive when the stage
* delivers into the upper rail.

foreach level 0.20 0.35 0.42 0.47 0.52 0.60
  alterparam vstage = $level
  reset
  tran 10p 200n 0 10p
  meas tran iout avg i(vhigh) from=198.8889n to=200n
  let pin = -v(rf)*i(vrf)
  meas tran prf avg pin from=198.8889n to=200n
  set i_$level = $&iout
  set p_$level = $&prf
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let i_047_ua       = 1e6*$i_0.47
let slope_ua_v     = 1e6*($i_0.52 - $i_0.42)/0.1
let slope_low_ua_v = 1e6*($i_0.35 - $i_0.20)/0.15
let slope_high_ua_v = 1e6*($i_0.60 - $i_0.52)/0.08
let efficiency_pct = 100*0.47*$i_0.47/$p_0.47
echo "i_047_ua = $&i_047_ua"
echo "slope_ua_v = $&slope_ua_v"
echo "slope_low_ua_v = $&slope_low_ua_v"
echo "slope_high_ua_v = $&slope_high_ua_v"
echo "efficiency_pct = $&efficiency_pct"
.endc

.end
