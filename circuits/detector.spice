* ------------------------------------------------------------------------------
* detector.spice    Storage-node hysteresis detector with MOS divider
* ------------------------------------------------------------------------------
* Junction areas and perimeters come from the kit's pre_layout computation
* (w, ng) on every device.

.subckt detector vstore vsense vref ib_det ref_ok det det_b gnd
*.pininfo vstore:B vsense:I vref:I ib_det:I ref_ok:I det:O det_b:O gnd:B

* ==============================================================================
* Divider
* ==============================================================================
* Four identical hv PMOS, each in its own n-well tied to its source, so the tap
* sits at exactly half of vsense at every corner.

xmdiv1    upper     upper     vsense    vsense    sg13_hv_pmos  w=20u  l=1u     $ about 10 nA at 1.8 V
xmdiv2    tap       tap       upper     upper     sg13_hv_pmos  w=20u  l=1u
xmdiv3    lower     lower     tap       tap       sg13_hv_pmos  w=20u  l=1u
xmdiv4    gnd       gnd       lower     lower     sg13_hv_pmos  w=20u  l=1u

* ==============================================================================
* Comparator
* ==============================================================================

* bias and tail
xmbias    ib_det    ib_det    gnd       gnd       sg13_hv_nmos  w=1u   l=4u
xmtail    common    ib_det    gnd       gnd       sg13_hv_nmos  w=1u   l=4u

* input pair, weak inversion
xmin_tap  drain_tap tap       common    gnd       sg13_hv_nmos  w=8u   l=2u     $ 16 um2 for offset
xmin_ref  drain_ref vref      common    gnd       sg13_hv_nmos  w=8u   l=2u

* Cross-coupled loads set the hysteresis. The state flips where the pair's
* current ratio reaches the cross-to-diode ratio, 2.4 rising and 6.3 falling,
* about +25 and -65 mV from vref at the tap. Both trips scale with kT/q.
xmload_tap  drain_tap drain_tap vstore  vstore    sg13_hv_pmos  w=2u   l=2u
xmload_ref  drain_ref drain_ref vstore  vstore    sg13_hv_pmos  w=2u   l=2u
xmcross_tap drain_tap drain_ref vstore  vstore    sg13_hv_pmos  w=4.8u  l=2u    $ 2.4 units
xmcross_ref drain_ref drain_tap vstore  vstore    sg13_hv_pmos  w=12.6u l=2u    $ 6.3 units

* output stage, full swing
xmout_tap above     drain_tap vstore    vstore    sg13_hv_pmos  w=1u   l=1u
xmout_ref mirror    drain_ref vstore    vstore    sg13_hv_pmos  w=1u   l=1u
xmmirror  mirror    mirror    gnd       gnd       sg13_hv_nmos  w=1u   l=1u
xmsink    above     mirror    gnd       gnd       sg13_hv_nmos  w=1u   l=1u

* ==============================================================================
* Bias detect
* ==============================================================================
* live_b is pulled up by a replica of the top divider device at 1/80 of the
* divider current and pulled down by the ib_det mirror. Without ib_det it
* rises and holds det low whatever state the comparator is in. The replica
* stays below the mirror up to 2.2 V at ff and 70 C, where the divider draws
* 1.5 uA.

xmlive_n  live_b    ib_det    gnd       gnd       sg13_hv_nmos  w=1u   l=4u
xmlive_p  live_b    upper     vsense    vsense    sg13_hv_pmos  w=1u   l=4u
xmlive_ip live      live_b    vstore    vstore    sg13_hv_pmos  w=1u   l=0.5u
xmlive_in live      live_b    gnd       gnd       sg13_hv_nmos  w=0.5u l=0.5u

* ==============================================================================
* Output gating
* ==============================================================================

xmnand_pa det_b     above     vstore    vstore    sg13_hv_pmos  w=1u   l=0.5u
xmnand_pr det_b     ref_ok    vstore    vstore    sg13_hv_pmos  w=1u   l=0.5u
xmnand_pl det_b     live      vstore    vstore    sg13_hv_pmos  w=1u   l=0.5u
xmnand_na det_b     above     stack1    gnd       sg13_hv_nmos  w=1u   l=0.5u
xmnand_nr stack1    ref_ok    stack2    gnd       sg13_hv_nmos  w=1u   l=0.5u
xmnand_nl stack2    live      gnd       gnd       sg13_hv_nmos  w=1u   l=0.5u

xmdet_p   det       det_b     vstore    vstore    sg13_hv_pmos  w=2u   l=0.5u
xmdet_n   det       det_b     gnd       gnd       sg13_hv_nmos  w=1u   l=0.5u

* ==============================================================================
* Wire loads
* ==============================================================================

xcw_tap     tap       gnd  cparasitic  c=3f
xcw_dtap    drain_tap gnd  cparasitic  c=2f
xcw_dref    drain_ref gnd  cparasitic  c=2f
xcw_above   above     gnd  cparasitic  c=2f
xcw_det     det       gnd  cparasitic  c=3f
xcw_detb    det_b     gnd  cparasitic  c=3f

.ends detector
