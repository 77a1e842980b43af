* ------------------------------------------------------------------------------
* clamp.spice    Storage-node shunt clamp with MOS divider
* ------------------------------------------------------------------------------
* Junction areas and perimeters come from the kit's pre_layout computation
* (w, ng) on every device.

* ==============================================================================
* Divider
* ==============================================================================
* Seven identical hv PMOS, each in its own n-well tied to its source, tapped
* three up from ground (3/7 of vstore). They are narrow because the stack
* leaks about 6 nA at 1.85 V at the fast corner. The capacitors repeat the same
* ratio, because the stack carries far under 1 nA at the slow corner and its
* tap would otherwise be a pole far below the loop crossover.

.subckt clamp_divider vstore tap gnd
xmdiv7    upper6    upper6    vstore    vstore    sg13_hv_pmos  w=8u      l=0.5u
xmdiv6    upper5    upper5    upper6    upper6    sg13_hv_pmos  w=8u      l=0.5u
xmdiv5    upper4    upper4    upper5    upper5    sg13_hv_pmos  w=8u      l=0.5u
xmdiv4    tap       tap       upper4    upper4    sg13_hv_pmos  w=8u      l=0.5u
xmdiv3    lower2    lower2    tap       tap       sg13_hv_pmos  w=8u      l=0.5u
xmdiv2    lower1    lower1    lower2    lower2    sg13_hv_pmos  w=8u      l=0.5u
xmdiv1    gnd       gnd       lower1    lower1    sg13_hv_pmos  w=8u      l=0.5u

* 3:4 capacitive divider
xctop1    vstore    tap       cap_cmim  w=10u  l=10u
xctop2    vstore    tap       cap_cmim  w=10u  l=10u
xctop3    vstore    tap       cap_cmim  w=10u  l=10u
xcbot1    tap       gnd       cap_cmim  w=10u  l=10u
xcbot2    tap       gnd       cap_cmim  w=10u  l=10u
xcbot3    tap       gnd       cap_cmim  w=10u  l=10u
xcbot4    tap       gnd       cap_cmim  w=10u  l=10u

xcw_tap   tap       gnd       cparasitic  c=10f
.ends clamp_divider

* ==============================================================================
* Amplifier and shunt
* ==============================================================================

.subckt clamp_amp vstore tap vref ib_clamp ref_ok gnd
* Five pairs in cascade, each tail the mirrored output of the one before, so
* their exponential gains multiply and every internal current scales with the
* shunt current. Each pair is offset against the tap so that it stays in its
* exponential range up to 0.2 mA of shunt current.
*
* Pairs 1, 2 and 5 pair a short device with a long one, placed so that the
* side that raises the output gains at the fast corner (the short tap device
* in the nmos pairs, the short vref device in the pmos pair). Short devices
* move further with the process, which cancels most of vref's process shift
* at the knee.

* bias and enable
xmbias    ib_clamp  ib_clamp  gnd       gnd       sg13_hv_nmos  w=1u      l=4u
xmtail1   tail1     ib_clamp  gnd       gnd       sg13_hv_nmos  w=0.5u    l=8u    $ about 8 nA, sets the knee
xmen      common1   ref_ok    tail1     gnd       sg13_hv_nmos  w=1u      l=0.5u
xmokinv_p ref_ok_b  ref_ok    vstore    vstore    sg13_hv_pmos  w=0.5u    l=0.5u
xmokinv_n ref_ok_b  ref_ok    gnd       gnd       sg13_hv_nmos  w=0.5u    l=0.5u

* stage 1, nmos pair
xmin1_tap out1      tap       common1   gnd       sg13_hv_nmos  w=1u      l=0.5u
xmin1_ref vstore    vref      common1   gnd       sg13_hv_nmos  w=64u     l=2u    $ long, process offset
xmload1   out1      out1      vstore    vstore    sg13_hv_pmos  w=0.5u    l=0.5u
xmtail2   common2   out1      vstore    vstore    sg13_hv_pmos  w=16u     l=0.5u

* stage 2, pmos pair
xmin2_tap gnd       tap       common2   common2   sg13_hv_pmos  w=64u     l=2u    $ long, process offset
xmin2_ref out2      vref      common2   common2   sg13_hv_pmos  w=1u      l=0.5u
xmload2   out2      out2      gnd       gnd       sg13_hv_nmos  w=0.5u    l=0.5u
xmtail3   common3   out2      gnd       gnd       sg13_hv_nmos  w=16u     l=0.5u

* stage 3, nmos pair
xmin3_tap out3      tap       common3   gnd       sg13_hv_nmos  w=1u      l=0.5u
xmin3_ref vstore    vref      common3   gnd       sg13_hv_nmos  w=64u     l=0.5u
xmload3   out3      out3      vstore    vstore    sg13_hv_pmos  w=0.5u    l=0.5u
xmtail4   common4   out3      vstore    vstore    sg13_hv_pmos  w=32u     l=0.5u

* stage 4, pmos pair
xmin4_tap gnd       tap       common4   common4   sg13_hv_pmos  w=128u    l=0.5u
xmin4_ref out4      vref      common4   common4   sg13_hv_pmos  w=4u      l=0.5u
xmload4   out4      out4      gnd       gnd       sg13_hv_nmos  w=0.5u    l=0.5u
xmtail5   common5   out4      gnd       gnd       sg13_hv_nmos  w=4u      l=0.5u

* stage 5, nmos pair
xmin5_tap out5      tap       common5   gnd       sg13_hv_nmos  w=1u      l=0.5u
xmin5_ref vstore    vref      common5   gnd       sg13_hv_nmos  w=128u    l=2u    $ long, process offset
xmload5   out5      out5      vstore    vstore    sg13_hv_pmos  w=1u      l=0.5u
xmdrive   gate      out5      vstore    vstore    sg13_hv_pmos  w=2u      l=0.5u

* shunt
xmgate    gate      gate      gnd       gnd       sg13_hv_nmos  w=0.4u    l=0.5u
xmshunt   vstore    gate      gnd       gnd       sg13_hv_nmos  w=200u    l=0.5u  ng=8
xmoff     gate      ref_ok_b  gnd       gnd       sg13_hv_nmos  w=1u      l=0.5u

* wire loads
xcw_c1    common1   gnd       cparasitic  c=2f
xcw_o1    out1      gnd       cparasitic  c=2f
xcw_c2    common2   gnd       cparasitic  c=2f
xcw_o2    out2      gnd       cparasitic  c=2f
xcw_c3    common3   gnd       cparasitic  c=2f
xcw_o3    out3      gnd       cparasitic  c=2f
xcw_c4    common4   gnd       cparasitic  c=2f
xcw_o4    out4      gnd       cparasitic  c=2f
xcw_c5    common5   gnd       cparasitic  c=2f
xcw_o5    out5      gnd       cparasitic  c=2f
xcw_gate  gate      gnd       cparasitic  c=10f
.ends clamp_amp

* ==============================================================================
* Clamp
* ==============================================================================
* The divider is a subcircuit of its own so that the loop bench can open the
* loop at the tap.

.subckt clamp vstore vref ib_clamp ref_ok gnd
*.pininfo vstore:B vref:I ib_clamp:I ref_ok:I gnd:B
xdivider  vstore tap gnd                          clamp_divider
xamp      vstore tap vref ib_clamp ref_ok gnd     clamp_amp
.ends clamp
