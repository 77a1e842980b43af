* ------------------------------------------------------------------------------
* level_shifter.spice    Detector to rail reset, held low during ramp
* ------------------------------------------------------------------------------

.subckt level_shifter det det_b ib_ls vldo rst_n gnd
*.pininfo det:I det_b:I ib_ls:I vldo:B rst_n:O gnd:B

* bias and hold-down
xmbias   ib_ls   ib_ls   gnd     gnd     sg13_hv_nmos  w=1u    l=4u
xmhold   rst_n   ib_ls   gnd     gnd     sg13_hv_nmos  w=1u    l=4u             $ 20 nA, always on

* set branch, passes det once the rail can drive it
xmset    set_s   det     gnd     gnd     sg13_hv_nmos  w=2u    l=0.5u
xmgate   set_n   vldo    set_s   gnd     sg13_hv_nmos  w=2u    l=0.5u

* reset branch
xmreset  rst_n   det_b   gnd     gnd     sg13_hv_nmos  w=2u    l=0.5u

* rail-side latch
* The long pull-up on rst_n sets the release. It must source more than the
* 20 nA hold-down, which it does only once the rail is near 0.8 V.
xmlatch_s set_n  rst_n   vldo    vldo    sg13_hv_pmos  w=0.5u  l=2u
xmlatch_r rst_n  set_n   vldo    vldo    sg13_hv_pmos  w=0.5u  l=12u

* rail coupling
* The sequencer's reset pins couple rst_n up to about 15% of a rail that
* rises at 4 V/us, past 0.1 V by 0.6 V of rail. 96 fF holds it to 6%.
xcrst    rst_n   gnd  cap_cmim  w=8u  l=8u

* wire loads
xcw_set  set_n   gnd  cparasitic  c=3f
xcw_rst  rst_n   gnd  cparasitic  c=20f

.ends level_shifter
