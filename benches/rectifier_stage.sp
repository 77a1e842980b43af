EUCRAD rectifier stage current and reverse charge against stage voltage
* ------------------------------------------------------------------------------
* rectifier_stage.sp    Current, slope and reverse charge of one stage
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
xmn      lowd gn    s     low     sg13_lv_nmos  w=8u   l=0.13u
xmp      s    gp    highd high    sg13_lv_pmos  w=16u  l=0.13u
vmeter_n low  lowd  0
vmeter_p highd high 0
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
save i(vhigh) i(vrf) v(rf) i(vmeter_n) i(vmeter_p)

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* The last of 180 cycles is measured. i(vhigh) is positive when the stage
* delivers into the upper rail.

* Forward charge passes each switch from the lower rail towards the upper one,
* reverse charge the other way. Both switches are summed.

foreach level 0.20 0.35 0.42 0.47 0.52 0.60 0.62
  alterparam vstage = $level
  reset
  tran 10p 200n 0 10p
  meas tran iout avg i(vhigh) from=198.8889n to=200n
  let pin = -v(rf)*i(vrf)
  meas tran prf avg pin from=198.8889n to=200n
  let in = i(vmeter_n)
  let ip = i(vmeter_p)
  let forward = in*(in gt 0) + ip*(ip gt 0)
  let reverse = -in*(in lt 0) - ip*(ip lt 0)
  meas tran qf integ forward from=198.8889n to=200n
  meas tran qr integ reverse from=198.8889n to=200n
  set i_$level = $&iout
  set p_$level = $&prf
  set qf_$level = $&qf
  set qr_$level = $&qr
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let i_047_ua       = 1e6*$i_0.47
let slope_ua_v     = 1e6*($i_0.52 - $i_0.42)/0.1
let slope_low_ua_v = 1e6*($i_0.35 - $i_0.20)/0.15
let slope_high_ua_v = 1e6*($i_0.60 - $i_0.52)/0.08
let efficiency_pct = 100*0.47*$i_0.47/$p_0.47
let forward_047_fc = 1e15*$qf_0.47
let reverse_047_fc = 1e15*$qr_0.47
let ratio_047_pct  = 100*$qr_0.47/$qf_0.47
let forward_062_fc = 1e15*$qf_0.62
let reverse_062_fc = 1e15*$qr_0.62
let ratio_062_pct  = 100*$qr_0.62/$qf_0.62
echo "forward_047_fc = $&forward_047_fc"
echo "reverse_047_fc = $&reverse_047_fc"
echo "ratio_047_pct = $&ratio_047_pct"
echo "forward_062_fc = $&forward_062_fc"
echo "reverse_062_fc = $&reverse_062_fc"
echo "ratio_062_pct = $&ratio_062_pct"
echo "i_047_ua = $&i_047_ua"
echo "slope_ua_v = $&slope_ua_v"

* The chain is stable while the current falls with the stage voltage, so the
* fall is printed as a positive figure for its row.
let current_fall_ua_v = -slope_ua_v
echo "current_fall_ua_v = $&current_fall_ua_v"
echo "slope_low_ua_v = $&slope_low_ua_v"
echo "slope_high_ua_v = $&slope_high_ua_v"
echo "efficiency_pct = $&efficiency_pct"
.endc

.end
