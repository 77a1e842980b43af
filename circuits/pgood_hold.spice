* ------------------------------------------------------------------------------
* pgood_hold.spice    Power-good held low until reset release
* ------------------------------------------------------------------------------

.subckt pgood_hold vstore det_b rst_n pgood gnd
*.pininfo vstore:B det_b:I rst_n:I pgood:B gnd:B

* ==============================================================================
* Hold latch
* ==============================================================================
* A latch on vstore drives the clear node. det_b sets it, so the hold is in
* place before the rail starts, and rst_n resets it at release. The loads are
* weak, so xmrelease flips the latch once rst_n passes 0.69 V at slow and
* vstore = 2.2 V (0.46 V at fast and 1.4 V), below the lowest release level
* of 0.7 V. Neither state draws current.

xmset     clear_b   det_b     gnd       gnd     sg13_hv_nmos  w=1u    l=0.5u     $ gate at vstore, wins over xmload_b
xmrelease clear     rst_n     gnd       gnd     sg13_hv_nmos  w=4u    l=0.5u     $ wide against xmload_a
xmload_a  clear     clear_b   vstore    vstore  sg13_hv_pmos  w=0.3u  l=10u      $ long, so the release wins
xmkeep_a  clear     clear_b   gnd       gnd     sg13_hv_nmos  w=0.3u  l=2u       $ keeper, small load on clear_b
xmload_b  clear_b   clear     vstore    vstore  sg13_hv_pmos  w=0.3u  l=4u       $ weak, so det_b sets the latch
xmkeep_b  clear_b   clear     gnd       gnd     sg13_hv_nmos  w=0.3u  l=2u       $ keeper, small load on clear

* ==============================================================================
* Output clamp
* ==============================================================================
* The gate swings to vstore, so the clamp holds pgood near 0 V while the
* sequencer's flip-flops have too little rail to take their reset.

xmclamp   pgood     clear     gnd       gnd     sg13_hv_nmos  w=1u    l=0.5u     $ holds pgood below 1 mV against the flip-flop

* wire loads
xcw_clear   clear    gnd  cparasitic  c=2f
xcw_clearb  clear_b  gnd  cparasitic  c=2f

.ends pgood_hold
