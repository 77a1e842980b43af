* ------------------------------------------------------------------------------
* level_shifter.spice    Detector to rail reset, held low during ramp
* ------------------------------------------------------------------------------

.subckt level_shifter det det_b ib_ls vldo rst_n gnd
*.pininfo det:I det_b:I ib_ls:I vldo:B rst_n:O gnd:B

* bias and hold-down
xmbias   ib_ls   ib_ls   gnd     gnd     sg13_hv_nmos  w=1u    l=4u
xmhold   hold    ib_ls   gnd     gnd     sg13_hv_nmos  w=1u    l=4u             $ 20 nA, always on
xmholdx  hold_s  ib_ls   gnd     gnd     sg13_hv_nmos  w=50u   l=4u             $ 1 uA more until release, for a fast snap
xmhsw    hold    rst_b   hold_s  gnd     sg13_lv_nmos  w=2u    l=0.5u            $ cut at release, so the latch snaps and the rail pays nothing after

* set branch, passes det once the rail can drive it
xmset    set_s   det     gnd     gnd     sg13_hv_nmos  w=2u    l=0.5u
xmgate   set_n   vldo    set_s   gnd     sg13_hv_nmos  w=2u    l=0.5u

* reset branch
xmreset  hold    det_b   gnd     gnd     sg13_hv_nmos  w=2u    l=0.5u

* rail-side latch
* The pull-up on hold sets the release. It must source more than the 1 uA
* hold-down, which it does only once the rail is near 0.75 V at tt.
xmlatch_s set_n  hold    vldo    vldo    sg13_hv_pmos  w=0.5u  l=2u
xmlatch_r hold   set_n   vldo    vldo    sg13_hv_pmos  w=5u    l=1u             $ sources 1 uA near 0.75 V of rail at tt

* output buffer
* The latch node rises slowly against its hold-down, and the flip-flops would
* each take their own point on that edge as the release. Two inverters square
* it and drive rst_n, so the sequencer's coupling no longer reaches the latch.
* The long NMOS of the second stage holds rst_n low from about 0.25 V of rail.
xminv1n  rst_b   hold    gnd     gnd     sg13_lv_nmos  w=1u    l=1u             $ low threshold, so the snap needs little swing of hold
xminv1p  rst_b   hold    vldo    vldo    sg13_lv_pmos  w=0.3u  l=1u
xminv2n  rst_n   rst_b   gnd     gnd     sg13_lv_nmos  w=1u    l=1u             $ low threshold of a long lv NMOS
xminv2p  rst_n   rst_b   vldo    vldo    sg13_hv_pmos  w=2u    l=0.5u           $ hv threshold, off while rst_b still lags a low rail

* wire loads
xcw_set  set_n   gnd  cparasitic  c=3f
xcw_hold hold    gnd  cparasitic  c=3f
xcw_rstb rst_b   gnd  cparasitic  c=2f
xcw_rst  rst_n   gnd  cparasitic  c=20f

.ends level_shifter
