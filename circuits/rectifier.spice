* ------------------------------------------------------------------------------
* rectifier.spice    Three-stage doubler with clamped static gate bias
* ------------------------------------------------------------------------------

* The threshold compensation is static and partial, not synchronous. Each gate
* sits on an rhigh divider between the mean of its switching node (halfway
* across the stage) and the far rail, at 0.6 of the stage voltage from its own
* channel's rail. A gate taken all the way to the far rail, static or switched
* from rf, makes a stage's current rise with its own voltage, and one stage
* then collapses in the series chain. A diode-connected replica of each switch
* clamps its gate at one threshold above its rail, so the bias falls back
* towards half the stage voltage at the fast corner, where the switches would
* otherwise leak back in the blocking half cycle.
* The divider filter caps must stay large against the gate capacitance of the
* switch (about 0.1 pF). Otherwise the gate follows the switching node in phase
* and the drive is lost.
* Junction areas and perimeters come from the PDK's pre_layout computation from
* w and ng.

.subckt rectifier rf vstore gnd
*.pininfo rf:I vstore:B gnd:B

* ------------------------------------------------------------------------------
* Stage 1: gnd to v1
* ------------------------------------------------------------------------------

xcc1    rf s1                 cap_cmim      w=25u l=25u     $ 0.94 pF
xmn1    gnd gn1 s1 gnd        sg13_lv_nmos  w=8u l=0.13u    $ shortest L for the least leakage
xmp1    s1 gp1 v1 v1          sg13_lv_pmos  w=16u l=0.13u

* NMOS gate bias
xrns1   s1 gn1 gnd            rhigh         w=0.5u l=75u    $ 204 kohm from the switching node
xrnt1   v1 gn1 gnd            rhigh         w=0.5u l=300u   $ 816 kohm from the far rail
xqn1    gn1 gn1 gnd gnd       sg13_lv_nmos  w=2u l=0.13u    $ replica clamp
xcnl1   gn1 gnd               cap_cmim      w=25u l=25u
xcnh1   gn1 v1                cap_cmim      w=25u l=25u

* PMOS gate bias
xrps1   s1 gp1 gnd            rhigh         w=0.5u l=75u
xrpt1   gnd gp1 gnd           rhigh         w=0.5u l=300u
xqp1    gp1 gp1 v1 v1         sg13_lv_pmos  w=2u l=0.13u
xcpl1   gp1 gnd               cap_cmim      w=25u l=25u
xcph1   gp1 v1                cap_cmim      w=25u l=25u

* ------------------------------------------------------------------------------
* Stage 2: v1 to v2, NMOS in an isolated p-well at v1
* ------------------------------------------------------------------------------

xcc2    rf s2                 cap_cmim      w=25u l=25u
xmn2    v1 gn2 s2 v1          sg13_lv_nmos  w=8u l=0.13u
xmp2    s2 gp2 v2 v2          sg13_lv_pmos  w=16u l=0.13u
xiso2   v1 v2 gnd             isolbox       w=30u l=10u

* NMOS gate bias
xrns2   s2 gn2 gnd            rhigh         w=0.5u l=75u
xrnt2   v2 gn2 gnd            rhigh         w=0.5u l=300u
xqn2    gn2 gn2 v1 v1         sg13_lv_nmos  w=2u l=0.13u
xcnl2   gn2 v1                cap_cmim      w=25u l=25u
xcnh2   gn2 v2                cap_cmim      w=25u l=25u

* PMOS gate bias
xrps2   s2 gp2 gnd            rhigh         w=0.5u l=75u
xrpt2   v1 gp2 gnd            rhigh         w=0.5u l=300u
xqp2    gp2 gp2 v2 v2         sg13_lv_pmos  w=2u l=0.13u
xcpl2   gp2 v1                cap_cmim      w=25u l=25u
xcph2   gp2 v2                cap_cmim      w=25u l=25u

* ------------------------------------------------------------------------------
* Stage 3: v2 to vstore, NMOS in an isolated p-well at v2
* ------------------------------------------------------------------------------

xcc3    rf s3                 cap_cmim      w=25u l=25u
xmn3    v2 gn3 s3 v2          sg13_lv_nmos  w=8u l=0.13u
xmp3    s3 gp3 vstore vstore  sg13_lv_pmos  w=16u l=0.13u
xiso3   v2 vstore gnd         isolbox       w=30u l=10u

* NMOS gate bias
xrns3   s3 gn3 gnd            rhigh         w=0.5u l=75u
xrnt3   vstore gn3 gnd        rhigh         w=0.5u l=300u
xqn3    gn3 gn3 v2 v2         sg13_lv_nmos  w=2u l=0.13u
xcnl3   gn3 v2                cap_cmim      w=25u l=25u
xcnh3   gn3 vstore            cap_cmim      w=25u l=25u

* PMOS gate bias
xrps3   s3 gp3 gnd            rhigh         w=0.5u l=75u
xrpt3   v2 gp3 gnd            rhigh         w=0.5u l=300u
xqp3    gp3 gp3 vstore vstore sg13_lv_pmos  w=2u l=0.13u
xcpl3   gp3 v2                cap_cmim      w=25u l=25u
xcph3   gp3 vstore            cap_cmim      w=25u l=25u

* ------------------------------------------------------------------------------
* Stage storage
* ------------------------------------------------------------------------------

xcs1    v1 gnd                cap_cmim      w=20u l=20u
xcs2    v2 gnd                cap_cmim      w=20u l=20u

* ------------------------------------------------------------------------------
* Pad and wire loads
* ------------------------------------------------------------------------------

xcpad   rf gnd                cparasitic    c=60f         $ RF pad without ESD diodes
xwrf    rf gnd                cparasitic    c=15f
xws1    s1 gnd                cparasitic    c=4f          $ coupling-cap bottom plate and wiring
xws2    s2 gnd                cparasitic    c=4f
xws3    s3 gnd                cparasitic    c=4f
xwv1    v1 gnd                cparasitic    c=5f
xwv2    v2 gnd                cparasitic    c=5f
xwout   vstore gnd            cparasitic    c=8f

.ends rectifier
