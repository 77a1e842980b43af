* ------------------------------------------------------------------------------
* detector.spice    Storage-node detector with clamped current comparator
* ------------------------------------------------------------------------------
* Junction areas and perimeters come from the kit's pre_layout computation
* (w, ng) on every device.

.subckt detector vstore vsense vref ib_det ref_ok det det_b gnd
*.pininfo vstore:B vsense:I vref:I ib_det:I ref_ok:I det:O det_b:O gnd:B

* ==============================================================================
* Divider
* ==============================================================================
* The MOS divider sets the tap at half of vsense. Its current falls to 0.5 nA
* at slow, where it lags a 6 V/ms ramp by 1.8 us, so a matched MIM pair carries
* the tap during ramps.

xmdiv1    upper     upper     vsense    vsense    sg13_hv_pmos  w=20u   l=1u
xmdiv2    tap       tap       upper     upper     sg13_hv_pmos  w=20u   l=1u
xmdiv3    lower     lower     tap       tap       sg13_hv_pmos  w=20u   l=1u
xmdiv4    gnd       gnd       lower     lower     sg13_hv_pmos  w=20u   l=1u

xctop     vsense    tap       cap_cmim  w=10u  l=10u
xcbot     tap       gnd       cap_cmim  w=10u  l=10u

* ==============================================================================
* Bias
* ==============================================================================
* The mirror gates sit behind an RC so that output edges do not kick the
* shared ib_det line of the reference.

xmbias    ib_det    ib_det    gnd       gnd       sg13_hv_nmos  w=1u    l=4u
xrbias    ib_det    nbias     gnd       rhigh     w=0.5u  l=75u
xcbias    nbias     gnd       cap_cmim  w=7u   l=7u

xmtail    common    nbias     gnd       gnd       sg13_hv_nmos  w=2u    l=4u     $ 60 nA
xmsink3   o3        nbias     gnd       gnd       sg13_hv_nmos  w=1u    l=4u
xmsink4   above     nbias     gnd       gnd       sg13_hv_nmos  w=1u    l=4u

* ==============================================================================
* Input stage
* ==============================================================================
* The tap device is 1.77 times wider, which centres the two trip points about
* the pair's own offset. Each side's diode load grows by 3.6 times in one
* state, so the trips sit where the pair's current ratio reaches 3.6 either
* way, about 90 mV apart at the tap.

xmin_tap  drain_tap tap       common    gnd       sg13_hv_nmos  w=14u   l=2u
xmin_ref  drain_ref vref      common    gnd       sg13_hv_nmos  w=8u    l=2u

xmload_t  drain_tap drain_tap vstore    vstore    sg13_hv_pmos  w=0.5u  l=2u
xmload_r  drain_ref drain_ref vstore    vstore    sg13_hv_pmos  w=0.5u  l=2u

* hysteresis, switched by the output
xmext_t   ext_t     drain_tap vstore    vstore    sg13_hv_pmos  w=1.3u  l=2u
xmsw_t    drain_tap det       ext_t     vstore    sg13_hv_pmos  w=0.3u  l=2u
xmext_r   ext_r     drain_ref vstore    vstore    sg13_hv_pmos  w=1.3u  l=2u
xmsw_r    drain_ref det_b     ext_r     vstore    sg13_hv_pmos  w=0.3u  l=2u

* ==============================================================================
* Current comparison
* ==============================================================================

xmout_t   x         drain_tap vstore    vstore    sg13_hv_pmos  w=0.5u  l=2u
xmout_r   nsink     drain_ref vstore    vstore    sg13_hv_pmos  w=0.5u  l=2u
xmnsink   nsink     nsink     gnd       gnd       sg13_hv_nmos  w=0.5u  l=2u
xmnx      x         nsink     gnd       gnd       sg13_hv_nmos  w=0.5u  l=2u

* ==============================================================================
* Clamped gain stage
* ==============================================================================
* The two followers return the current difference to x, so x stays at the trip
* of xm3 in either state and never swings to a rail. They are kept minimal
* because their gate capacitance to x is multiplied by the swing of o3.

xm3       o3        x         vstore    vstore    sg13_hv_pmos  w=0.5u  l=1u
xmfn      vstore    o3        x         gnd       sg13_hv_nmos  w=0.3u  l=0.5u
xmfp      gnd       o3        x         o3        sg13_hv_pmos  w=0.3u  l=0.5u   $ well on the gate, lower trip

xm4       above     o3        vstore    vstore    sg13_hv_pmos  w=1u    l=1u

* ==============================================================================
* Bias detect
* ==============================================================================
* live_b is pulled up by a replica of the top divider device at 1/80 of the
* divider current and pulled down by the ib_det mirror. Without ib_det it
* rises, holds det low and holds above low.

xmlive_n  live_b    nbias     gnd       gnd       sg13_hv_nmos  w=1u    l=4u
xmlive_p  live_b    upper     vsense    vsense    sg13_hv_pmos  w=1u    l=4u
xmlive_ip live      live_b    vstore    vstore    sg13_hv_pmos  w=1u    l=0.5u
xmlive_in live      live_b    gnd       gnd       sg13_hv_nmos  w=0.5u  l=0.5u
xmhold    above     live_b    gnd       gnd       sg13_hv_nmos  w=0.5u  l=0.5u

* ==============================================================================
* Output gating
* ==============================================================================

xmnand_pa det_b     above     vstore    vstore    sg13_hv_pmos  w=1u    l=0.5u
xmnand_pr det_b     ref_ok    vstore    vstore    sg13_hv_pmos  w=1u    l=0.5u
xmnand_pl det_b     live      vstore    vstore    sg13_hv_pmos  w=1u    l=0.5u
xmnand_na det_b     above     stack1    gnd       sg13_hv_nmos  w=1u    l=0.5u
xmnand_nr stack1    ref_ok    stack2    gnd       sg13_hv_nmos  w=1u    l=0.5u
xmnand_nl stack2    live      gnd       gnd       sg13_hv_nmos  w=1u    l=0.5u

xmdet_p   det       det_b     vstore    vstore    sg13_hv_pmos  w=2u    l=0.5u
xmdet_n   det       det_b     gnd       gnd       sg13_hv_nmos  w=1u    l=0.5u

* ==============================================================================
* Wire loads
* ==============================================================================

xcw_tap   tap       gnd  cparasitic  c=3f
xcw_dtap  drain_tap gnd  cparasitic  c=2f
xcw_dref  drain_ref gnd  cparasitic  c=2f
xcw_nsink nsink     gnd  cparasitic  c=1f
xcw_ext_t ext_t     gnd  cparasitic  c=1f
xcw_ext_r ext_r     gnd  cparasitic  c=1f
xcw_x     x         gnd  cparasitic  c=3f
xcw_o3    o3        gnd  cparasitic  c=3f
xcw_above above     gnd  cparasitic  c=2f
xcw_det   det       gnd  cparasitic  c=3f
xcw_detb  det_b     gnd  cparasitic  c=3f

.ends detector
