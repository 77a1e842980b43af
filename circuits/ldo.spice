* ------------------------------------------------------------------------------
* ldo.spice    Two-stage Miller LDO, 1.2 V rail
* ------------------------------------------------------------------------------

.subckt ldo_amp vstore en vref ib_ldo fb vldo gnd

* ==============================================================================
* Bias and enable
* ==============================================================================

xmbias   ib_ldo  ib_ldo  gnd     gnd     sg13_hv_nmos  w=1u    l=4u             $ 50 nA in
xmen_p   en_b    en      vstore  vstore  sg13_hv_pmos  w=0.5u  l=0.5u
xmen_n   en_b    en      gnd     gnd     sg13_hv_nmos  w=0.5u  l=0.5u

* tail, 0.5 uA steady
xmtail   tail    ib_ldo  gnd     gnd     sg13_hv_nmos  w=10u   l=4u
xmtail_s common  en      tail    gnd     sg13_hv_nmos  w=4u    l=0.5u

* tail boost, 1.5 uA until the rail passes about 1.0 V
xmboost  boost_t ib_ldo  gnd     gnd     sg13_hv_nmos  w=30u   l=4u
xmboost_b boost_s boost  boost_t gnd     sg13_hv_nmos  w=4u    l=0.5u
xmboost_s common  en      boost_s gnd     sg13_hv_nmos  w=4u    l=0.5u

* ==============================================================================
* Boost end detector
* ==============================================================================
* The boost node is held at vstore while disabled, so the boost is on from the
* first instant of en. The tap transistor pulls it down once fb passes about
* 0.71 V (rail near 1.0 V).
* The boost must end only once the pair is balanced. While the rail rises, the
* first stage's current flows through Rz, and cutting the tail early lifts the
* gate by that drop: the rail fell by 55 mV and took 3 us to recover. xcboost
* slows the fall of boost, so the boost ends 2 to 5 us after the trip.

xmpd_n   pd_s    ib_ldo  gnd     gnd     sg13_hv_nmos  w=1u    l=4u
xmpd_s   pd      en      pd_s    gnd     sg13_hv_nmos  w=1u    l=0.5u
xmpd     pd      pd      vstore  vstore  sg13_hv_pmos  w=1u    l=4u
xmpd_off pd      en      vstore  vstore  sg13_hv_pmos  w=0.5u  l=0.5u
xmpull   boost   pd      vstore  vstore  sg13_hv_pmos  w=0.5u  l=4u             $ 25 nA
xmsense  boost   fb      gnd     gnd     sg13_hv_nmos  w=0.5u  l=10u            $ long L sets the trip
xmpreset boost   en      vstore  vstore  sg13_hv_pmos  w=0.5u  l=0.5u
xcboost  boost   gnd     cap_cmim  w=10u  l=10u                                   $ 0.15 pF, ends the boost with the pair balanced

* ==============================================================================
* First stage
* ==============================================================================

xmin_p   gate    vref    common  gnd     sg13_hv_nmos  w=4u    l=2u
xmin_n   mirror  fb      common  gnd     sg13_hv_nmos  w=4u    l=2u
xmload_d mirror  mirror  vstore  vstore  sg13_hv_pmos  w=2u    l=4u
xmload   gate    mirror  vstore  vstore  sg13_hv_pmos  w=2u    l=4u

* ==============================================================================
* Pass device and compensation
* ==============================================================================

xmpass   vldo    gate    vstore  vstore  sg13_hv_pmos  w=20u   l=0.5u  ng=2
xmgate_off gate  en      vstore  vstore  sg13_hv_pmos  w=1u    l=0.5u

* Rz opens while disabled, because the gate at vstore and the held junction
* would otherwise pass about 2 uA through it.
xmrz_n   gate    en      rz_end  gnd     sg13_hv_nmos  w=20u   l=0.5u  ng=2  $ wide: mid-rail gate at 1.4 V
xmrz_p   gate    en_b    rz_end  vstore  sg13_hv_pmos  w=20u   l=0.5u  ng=2  $ wide: mid-rail gate at 1.4 V
xrz      rz_end  zero    gnd     rhigh   w=0.5u  l=100u                          $ 300 kohm
xcc      zero    vldo    cap_cmim  w=32u  l=32u                                  $ 1.5 pF

* junction hold at the conduction point
xmrep_n  rep_s   ib_ldo  gnd     gnd     sg13_hv_nmos  w=1u    l=4u
xmrep_s  replica en_b    rep_s   gnd     sg13_hv_nmos  w=1u    l=0.5u
xmrep    replica replica vstore  vstore  sg13_hv_pmos  w=1u    l=5u             $ 1/200 of the pass device
xmhold_n zero    en_b    replica gnd     sg13_hv_nmos  w=0.5u  l=0.5u
xmhold_p zero    en      replica vstore  sg13_hv_pmos  w=0.5u  l=0.5u

* wire loads
xcw_gate   gate    gnd  cparasitic  c=5f
xcw_zero   zero    gnd  cparasitic  c=5f
xcw_common common  gnd  cparasitic  c=3f
xcw_boost  boost   gnd  cparasitic  c=3f
xcw_vldo   vldo    gnd  cparasitic  c=10f

.ends ldo_amp

* ==============================================================================
* Feedback divider
* ==============================================================================

.subckt ldo_divider vldo fb gnd
xrdiv1   vldo     fb_top1  gnd  rhigh  w=1u  l=16.7u  $ 24 units of 25 kohm, tap 7 down: 0.85 V at 1.2 V
xrdiv2   fb_top1  fb_top2  gnd  rhigh  w=1u  l=16.7u
xrdiv3   fb_top2  fb_top3  gnd  rhigh  w=1u  l=16.7u
xrdiv4   fb_top3  fb_top4  gnd  rhigh  w=1u  l=16.7u
xrdiv5   fb_top4  fb_top5  gnd  rhigh  w=1u  l=16.7u
xrdiv6   fb_top5  fb_top6  gnd  rhigh  w=1u  l=16.7u
xrdiv7   fb_top6  fb       gnd  rhigh  w=1u  l=16.7u
xrdiv8   fb       fb_bot1  gnd  rhigh  w=1u  l=16.7u
xrdiv9   fb_bot1  fb_bot2  gnd  rhigh  w=1u  l=16.7u
xrdiv10  fb_bot2  fb_bot3  gnd  rhigh  w=1u  l=16.7u
xrdiv11  fb_bot3  fb_bot4  gnd  rhigh  w=1u  l=16.7u
xrdiv12  fb_bot4  fb_bot5  gnd  rhigh  w=1u  l=16.7u
xrdiv13  fb_bot5  fb_bot6  gnd  rhigh  w=1u  l=16.7u
xrdiv14  fb_bot6  fb_bot7  gnd  rhigh  w=1u  l=16.7u
xrdiv15  fb_bot7  fb_bot8  gnd  rhigh  w=1u  l=16.7u
xrdiv16  fb_bot8  fb_bot9  gnd  rhigh  w=1u  l=16.7u
xrdiv17  fb_bot9  fb_bot10 gnd  rhigh  w=1u  l=16.7u
xrdiv18  fb_bot10 fb_bot11 gnd  rhigh  w=1u  l=16.7u
xrdiv19  fb_bot11 fb_bot12 gnd  rhigh  w=1u  l=16.7u
xrdiv20  fb_bot12 fb_bot13 gnd  rhigh  w=1u  l=16.7u
xrdiv21  fb_bot13 fb_bot14 gnd  rhigh  w=1u  l=16.7u
xrdiv22  fb_bot14 fb_bot15 gnd  rhigh  w=1u  l=16.7u
xrdiv23  fb_bot15 fb_bot16 gnd  rhigh  w=1u  l=16.7u
xrdiv24  fb_bot16 gnd      gnd  rhigh  w=1u  l=16.7u
xcw_fb   fb  gnd  cparasitic  c=5f
.ends ldo_divider

* ==============================================================================
* LDO
* ==============================================================================
* The divider is a subcircuit of its own so that the loop bench can open the
* loop at fb.

.subckt ldo vstore en vref ib_ldo vldo gnd
xamp      vstore en vref ib_ldo fb vldo gnd  ldo_amp
xdivider  vldo fb gnd                        ldo_divider
.ends ldo
