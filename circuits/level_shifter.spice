* ------------------------------------------------------------------------------
* level_shifter.spice    Detector to rail reset, held low during ramp
* ------------------------------------------------------------------------------

.subckt level_shifter det det_b ib_ls vldo rst_n gnd
*.pininfo det:I det_b:I ib_ls:I vldo:B rst_n:O gnd:B

* ==============================================================================
* Bias
* ==============================================================================
* The diode and the always-on hold-down are stacks of twenty 1/1 um units, so
* each single unit of the release sink carries twenty times ib_ls at the
* same geometry. The sink stays narrow and adds little to the latch node.

* diode stack
xmbias1   ib_ls     ib_ls     bias1     gnd     sg13_hv_nmos  w=1u    l=1u
xmbias2   bias1     ib_ls     bias2     gnd     sg13_hv_nmos  w=1u    l=1u
xmbias3   bias2     ib_ls     bias3     gnd     sg13_hv_nmos  w=1u    l=1u
xmbias4   bias3     ib_ls     bias4     gnd     sg13_hv_nmos  w=1u    l=1u
xmbias5   bias4     ib_ls     bias5     gnd     sg13_hv_nmos  w=1u    l=1u
xmbias6   bias5     ib_ls     bias6     gnd     sg13_hv_nmos  w=1u    l=1u
xmbias7   bias6     ib_ls     bias7     gnd     sg13_hv_nmos  w=1u    l=1u
xmbias8   bias7     ib_ls     bias8     gnd     sg13_hv_nmos  w=1u    l=1u
xmbias9   bias8     ib_ls     bias9     gnd     sg13_hv_nmos  w=1u    l=1u
xmbias10  bias9     ib_ls     bias10    gnd     sg13_hv_nmos  w=1u    l=1u
xmbias11  bias10    ib_ls     bias11    gnd     sg13_hv_nmos  w=1u    l=1u
xmbias12  bias11    ib_ls     bias12    gnd     sg13_hv_nmos  w=1u    l=1u
xmbias13  bias12    ib_ls     bias13    gnd     sg13_hv_nmos  w=1u    l=1u
xmbias14  bias13    ib_ls     bias14    gnd     sg13_hv_nmos  w=1u    l=1u
xmbias15  bias14    ib_ls     bias15    gnd     sg13_hv_nmos  w=1u    l=1u
xmbias16  bias15    ib_ls     bias16    gnd     sg13_hv_nmos  w=1u    l=1u
xmbias17  bias16    ib_ls     bias17    gnd     sg13_hv_nmos  w=1u    l=1u
xmbias18  bias17    ib_ls     bias18    gnd     sg13_hv_nmos  w=1u    l=1u
xmbias19  bias18    ib_ls     bias19    gnd     sg13_hv_nmos  w=1u    l=1u
xmbias20  bias19    ib_ls     gnd       gnd     sg13_hv_nmos  w=1u    l=1u

* always-on hold-down, 20 nA
xmhold1   hold      ib_ls     hold1     gnd     sg13_hv_nmos  w=1u    l=1u
xmhold2   hold1     ib_ls     hold2     gnd     sg13_hv_nmos  w=1u    l=1u
xmhold3   hold2     ib_ls     hold3     gnd     sg13_hv_nmos  w=1u    l=1u
xmhold4   hold3     ib_ls     hold4     gnd     sg13_hv_nmos  w=1u    l=1u
xmhold5   hold4     ib_ls     hold5     gnd     sg13_hv_nmos  w=1u    l=1u
xmhold6   hold5     ib_ls     hold6     gnd     sg13_hv_nmos  w=1u    l=1u
xmhold7   hold6     ib_ls     hold7     gnd     sg13_hv_nmos  w=1u    l=1u
xmhold8   hold7     ib_ls     hold8     gnd     sg13_hv_nmos  w=1u    l=1u
xmhold9   hold8     ib_ls     hold9     gnd     sg13_hv_nmos  w=1u    l=1u
xmhold10  hold9     ib_ls     hold10    gnd     sg13_hv_nmos  w=1u    l=1u
xmhold11  hold10    ib_ls     hold11    gnd     sg13_hv_nmos  w=1u    l=1u
xmhold12  hold11    ib_ls     hold12    gnd     sg13_hv_nmos  w=1u    l=1u
xmhold13  hold12    ib_ls     hold13    gnd     sg13_hv_nmos  w=1u    l=1u
xmhold14  hold13    ib_ls     hold14    gnd     sg13_hv_nmos  w=1u    l=1u
xmhold15  hold14    ib_ls     hold15    gnd     sg13_hv_nmos  w=1u    l=1u
xmhold16  hold15    ib_ls     hold16    gnd     sg13_hv_nmos  w=1u    l=1u
xmhold17  hold16    ib_ls     hold17    gnd     sg13_hv_nmos  w=1u    l=1u
xmhold18  hold17    ib_ls     hold18    gnd     sg13_hv_nmos  w=1u    l=1u
xmhold19  hold18    ib_ls     hold19    gnd     sg13_hv_nmos  w=1u    l=1u
xmhold20  hold19    ib_ls     gnd       gnd     sg13_hv_nmos  w=1u    l=1u

* bias reservoir
* The sinks couple the edge of hold_s into ib_ls, which only 20 nA restores,
* and the release moved later with the ramp rate. An accumulation-mode hv PMOS
* (about 0.64 pF) holds the line. A MIM capacitor here stopped one mismatch run
* with 'timestep too small'.
xcbias    gnd       ib_ls     gnd       gnd     sg13_hv_pmos  w=16u   l=16u

* ==============================================================================
* Release comparator
* ==============================================================================
* Two rail-side devices share the gate set_n and source hold against the sink,
* about 3.2 uA at tt and a fixed multiple of ib_ls. The lv device in strong
* inversion overshoots the reference current's corner shift and the hv device
* in weak inversion falls short, so together they release near 0.77 V of rail
* at tt, slow and fast. The sink is cut at release, so the rail pays only the
* always-on hold-down after it.

* sink, cut at release
xmsink1   hold_s    ib_ls     gnd       gnd     sg13_hv_nmos  w=1u    l=1u
xmsink2   hold_s    ib_ls     gnd       gnd     sg13_hv_nmos  w=1u    l=1u
xmsink3   hold_s    ib_ls     gnd       gnd     sg13_hv_nmos  w=1u    l=1u
xmsink4   hold_s    ib_ls     gnd       gnd     sg13_hv_nmos  w=1u    l=1u
xmsink5   hold_s    ib_ls     gnd       gnd     sg13_hv_nmos  w=1u    l=1u
xmsink6   hold_s    ib_ls     gnd       gnd     sg13_hv_nmos  w=1u    l=1u
xmsink7   hold_s    ib_ls     gnd       gnd     sg13_hv_nmos  w=1u    l=1u
xmsink8   hold_s    ib_ls     gnd       gnd     sg13_hv_nmos  w=1u    l=1u
xmsink9   hold_s    ib_ls     gnd       gnd     sg13_hv_nmos  w=1u    l=1u
xmhsw     hold      rst_b     hold_s    gnd     sg13_lv_nmos  w=1u    l=0.13u

* rail-side pull-up
xmtrip_lv hold      set_n     vldo      vldo    sg13_lv_pmos  w=1u    l=4u
xmtrip_hv hold      set_n     vldo      vldo    sg13_hv_pmos  w=6.75u l=2u

* set branch, passes det once the rail can drive it
xmset     set_s     det       gnd       gnd     sg13_hv_nmos  w=2u    l=0.5u
xmgate    set_n     vldo      set_s     gnd     sg13_hv_nmos  w=8u    l=0.5u     $ hv threshold, arms the pull-up only once rst_b follows the rail
xmkeep    set_n     hold      vldo      vldo    sg13_lv_pmos  w=0.15u l=4u       $ holds the pull-up off after a reset

* reset branch
xmreset   hold      det_b     gnd       gnd     sg13_hv_nmos  w=2u    l=0.5u

* ==============================================================================
* Output buffer
* ==============================================================================
* Two inverters square hold and drive rst_n, so the sequencer's coupling does
* not reach the latch. The long NMOS of the second stage holds rst_n low from
* about 0.25 V of rail.

xminv1n   rst_b     hold      gnd       gnd     sg13_lv_nmos  w=1u    l=0.5u     $ low threshold, so the snap needs little swing of hold
xminv1p   rst_b     hold      vldo      vldo    sg13_lv_pmos  w=0.3u  l=0.5u
xminv2n   rst_n     rst_b     gnd       gnd     sg13_lv_nmos  w=1u    l=1u
xminv2p   rst_n     rst_b     vldo      vldo    sg13_hv_pmos  w=2u    l=0.5u     $ hv threshold, off while rst_b still lags a low rail

* wire loads
xcw_bias  ib_ls   gnd  cparasitic  c=5f
xcw_set   set_n   gnd  cparasitic  c=3f
xcw_hold  hold    gnd  cparasitic  c=3f
xcw_sink  hold_s  gnd  cparasitic  c=3f
xcw_rstb  rst_b   gnd  cparasitic  c=2f
xcw_rst   rst_n   gnd  cparasitic  c=20f

.ends level_shifter
