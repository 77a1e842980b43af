* ------------------------------------------------------------------------------
* pgood_hold.spice    Power-good held low until reset release
* ------------------------------------------------------------------------------

.subckt pgood_hold vstore det_b rst_n pgood gnd
*.pininfo vstore:B det_b:I rst_n:I pgood:B gnd:B

* ==============================================================================
* Hold latch
* ==============================================================================
* A latch on vstore drives the clear node. det_b sets it, so the hold is in
* place before the rail starts, and rst_n resets it at release. Both inverters
* are weak so that the hv NMOS on rst_n wins with the rail at its release
* level (0.7 V) and the slow corner's threshold. Neither state draws current.

xmset     clear_b   det_b     gnd       gnd     sg13_hv_nmos  w=1u    l=0.5u
xmrelease clear     rst_n     gnd       gnd     sg13_hv_nmos  w=4u    l=0.5u     $ wins over xmload_a from 0.7 V on rst_n
xmload_a  clear     clear_b   vstore    vstore  sg13_hv_pmos  w=0.3u  l=4u       $ weak, a few hundred nA
xmkeep_a  clear     clear_b   gnd       gnd     sg13_hv_nmos  w=0.3u  l=2u
xmload_b  clear_b   clear     vstore    vstore  sg13_hv_pmos  w=0.3u  l=4u
xmkeep_b  clear_b   clear     gnd       gnd     sg13_hv_nmos  w=0.3u  l=2u

* ==============================================================================
* Output clamp
* ==============================================================================
* The gate swings to vstore, so the clamp holds pgood near 0 V while the
* sequencer's flip-flops have too little rail to take their reset.

xmclamp   pgood     clear     gnd       gnd     sg13_hv_nmos  w=1u    l=0.5u

* wire loads
xcw_clear   clear    gnd  cparasitic  c=2f
xcw_clearb  clear_b  gnd  cparasitic  c=2f

.ends pgood_hold
