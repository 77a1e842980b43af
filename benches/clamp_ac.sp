Clamp loop gain and phase margin
* ------------------------------------------------------------------------------
* clamp_ac.sp    Clamp loop gain opened at the divider tap
* ------------------------------------------------------------------------------

* storage node
* The feed current is delivered by a source behind a large inductor. A plain
* current source left the operating point unsolved at the slow corner with
* the reference in place. The inductor carries exactly the DC current that a
* current source would supply and opens the node for the loop analysis.
vhold    hold    0       2.05
lhold    hold    vstore  1e12
cstore   vstore  0       2.2n
rload    vstore  0       80k

* reference and the other bias users
xref     vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok 0  reference
xmload_ldo   ib_ldo   ib_ldo   0  0  sg13_hv_nmos  w=1u  l=4u
xmload_ls    ib_ls    ib_ls    0  0  sg13_hv_nmos  w=1u  l=4u
xmload_det   ib_det   ib_det   0  0  sg13_hv_nmos  w=1u  l=4u
xcload_vref  vref     0        cparasitic  c=300f

.include $ROOT/circuits/clamp.spice

* device under test, loop opened at the tap
* The inductor closes the loop at DC only and must stay far above the
* divider's impedance, which reaches gigaohms at the slow corner. The
* capacitor injects the test signal at the amplifier side.
xdivider vstore tap_div 0                  clamp_divider
vmeter   vstore  vamp    0
xamp     vamp tap vref ib_clamp ref_ok 0   clamp_amp
lbreak   tap_div tap     1e12
cinject  tap     inject  1
vinject  inject  0       dc 0 ac 1

* The divider carries about 10 pA at the slow corner. The simulator's default
* gmin of 1 pS at each gate on the tap would load it and move the knee, so
* gmin is set far below it.
.options method=gear reltol=1e-4 gmin=1e-15
.control
set num_threads=1
save v(vstore) v(tap) v(tap_div) v(vref) i(vmeter) i(vhold)

* shunt currents from the knee to 0 dBm
set pm_worst = 180
foreach ishunt 1u 3u 10u 30u 100u 200u
  dc vhold 1.8 2.4 1m
  let ishunt_meas = i(vmeter)
  meas dc vhold_v find v(vstore) when ishunt_meas=$ishunt rise=1
  alter vhold dc = vhold_v
  op
  let vstore_dc = v(vstore)
  let feed_ua = -i(vhold)*1e6
  let vref_dc = v(vref)
  set vstore_text = "$&vstore_dc"
  set feed_text = "$&feed_ua"
  set vref_text = "$&vref_dc"
  ac dec 40 10 100meg
  let loop = -v(tap_div)/v(tap)
  let gain_db = db(loop)
  let phase_deg = 180/pi*cph(loop)
  meas ac ugf_hz when gain_db=0 fall=1
  meas ac phase_ugf find phase_deg at=ugf_hz
  let pm = 180 + phase_ugf
  if pm > 180
    let pm = pm - 360
  end
  echo "ishunt $ishunt vstore $vstore_text feed_ua $feed_text vref $vref_text ugf_hz $&ugf_hz pm $&pm"
  if pm < $pm_worst
    set pm_worst = "$&pm"
  end
end
echo "pm_deg = $pm_worst"
.endc
.end
