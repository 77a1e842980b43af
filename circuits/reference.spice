* ------------------------------------------------------------------------------
* reference.spice    Subthreshold MOS voltage reference and bias mirrors
* ------------------------------------------------------------------------------
* Junction areas and perimeters are left to the kit's pre_layout computation
* from w and ng.

.subckt reference vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok gnd
*.pininfo vstore:B vref:O ib_det:O ib_clamp:O ib_ldo:O ib_ls:O ref_ok:O gnd:B

* ==============================================================================
* Core current, 1:4 pair
* ==============================================================================
* The triode device sets the unit current (10 nA at tt). Its gate takes vref,
* so the core has a zero-current state that the start-up branch leaves.

xmp_core  pg    pg    vstore vstore sg13_hv_pmos w=1u   l=20u
xmp_pair  g     pg    vstore vstore sg13_hv_pmos w=1u   l=20u
xmn_unit  g     g     gnd    gnd    sg13_hv_nmos w=2u   l=8u
xmn_quad1 pg    g     tail   gnd    sg13_hv_nmos w=2u   l=8u
xmn_quad2 pg    g     tail   gnd    sg13_hv_nmos w=2u   l=8u
xmn_quad3 pg    g     tail   gnd    sg13_hv_nmos w=2u   l=8u
xmn_quad4 pg    g     tail   gnd    sg13_hv_nmos w=2u   l=8u
xmn_tri   tail  vref  gnd    gnd    sg13_hv_nmos w=0.5u l=52u           $ about 5 Mohm at vref

* ==============================================================================
* Output chain
* ==============================================================================
* vref is the gate-source drop of a long device plus two gate-source
* differences of a long device against a short wide one. Short devices move
* further with the ss and ff corners than long ones, so each difference takes
* back about half of the output device's corner shift.

xmp_feed1 gate1 pg    vstore vstore sg13_hv_pmos w=1u   l=20u
xmp_feed2 gate2 pg    vstore vstore sg13_hv_pmos w=1u   l=20u
xmp_feed3 vref  pg    vstore vstore sg13_hv_pmos w=1u   l=20u

* first difference
xmn_long1  gate1 gate1 gnd    gnd    sg13_hv_nmos w=1u   l=8u 
xmn_casc1  vstore vref casc1  gnd    sg13_hv_nmos w=10u  l=1u           $ holds the short drain near 0.4 V
xmn_short1 casc1 gate1 step1  gnd    sg13_hv_nmos w=30u  l=0.5u         $ 15 um2 for matching
xmn_sink1a step1 g     gnd    gnd    sg13_hv_nmos w=2u   l=8u
xmn_sink1b step1 g     gnd    gnd    sg13_hv_nmos w=2u   l=8u

* second difference
xmn_long2  gate2 gate2 step1  gnd    sg13_hv_nmos w=1u   l=8u 
xmn_casc2  vstore vref casc2  gnd    sg13_hv_nmos w=10u  l=1u
xmn_short2 casc2 gate2 step2  gnd    sg13_hv_nmos w=30u  l=0.5u
xmn_sink2a step2 g     gnd    gnd    sg13_hv_nmos w=2u   l=8u
xmn_sink2b step2 g     gnd    gnd    sg13_hv_nmos w=2u   l=8u

* output device
xmn_out    vref  vref  step2  gnd    sg13_hv_nmos w=1u   l=8u 

* ==============================================================================
* Start-up
* ==============================================================================
* The injectors lift vref and the unit diode while their gate is held low by
* the capacitor. Both are needed: the core has a zero-current state with vref
* high as well as one with vref low. Once the core runs, one unit current
* charges the gate to vstore, after which the branch carries no current.

xmp_kick_ref  vref  kick_g vstore vstore sg13_hv_pmos w=0.3u l=10u
xmp_kick_core g     kick_g vstore vstore sg13_hv_pmos w=0.3u l=10u
xmp_arm    kick_g pg    vstore vstore sg13_hv_pmos w=1u   l=20u
xc_kick    kick_g gnd   cap_cmim w=10u l=10u                           $ 0.15 pF

* ==============================================================================
* Valid flag
* ==============================================================================
* The sense device sinks one unit current once vref passes about 0.7 V. The
* wide off device keeps the flag low by leakage while the core is off.

xmp_okload ok_raw pg    vstore vstore sg13_hv_pmos w=1u   l=20u
xmp_okleak ok_raw vstore vstore vstore sg13_hv_pmos w=4u  l=0.5u
xmn_oksense ok_raw vref gnd   gnd    sg13_hv_nmos w=0.5u l=20u
xmp_okinv  ref_ok ok_raw vstore vstore sg13_hv_pmos w=0.5u l=4u
xmn_okinv  ref_ok ok_raw gnd    gnd    sg13_hv_nmos w=0.5u l=4u

* ==============================================================================
* Bias outputs, 10 nA units
* ==============================================================================

* ib_ldo, 50 nA
xmp_ldo1   ib_ldo   pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_ldo2   ib_ldo   pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_ldo3   ib_ldo   pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_ldo4   ib_ldo   pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_ldo5   ib_ldo   pg  vstore vstore sg13_hv_pmos w=1u l=20u

* ib_ls, 20 nA
xmp_ls1    ib_ls    pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_ls2    ib_ls    pg  vstore vstore sg13_hv_pmos w=1u l=20u

* ib_det, 60 nA
* The extracted detector carries 25 to 41 fF on its comparator nodes, so it
* takes twice the schematic's bias to decide within the power-up's budget.
xmp_det1   ib_det   pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_det2   ib_det   pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_det3   ib_det   pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_det4   ib_det   pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_det5   ib_det   pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_det6   ib_det   pg  vstore vstore sg13_hv_pmos w=1u l=20u

* ib_clamp, 30 nA
xmp_clamp1 ib_clamp pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_clamp2 ib_clamp pg  vstore vstore sg13_hv_pmos w=1u l=20u
xmp_clamp3 ib_clamp pg  vstore vstore sg13_hv_pmos w=1u l=20u

* wire loads
xcw_pg     pg     gnd  cparasitic c=10f
xcw_g      g      gnd  cparasitic c=8f
xcw_vref   vref   gnd  cparasitic c=10f
xcw_ok     ok_raw gnd  cparasitic c=3f

.ends reference
