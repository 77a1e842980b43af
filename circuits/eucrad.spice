* ------------------------------------------------------------------------------
* eucrad.spice    EUCRAD top level, blocks joined
* ------------------------------------------------------------------------------

* eucrad_power holds every block but the sequencer, with the reset that the
* level shifter gives the sequencer and the held pgood as ports, so that a
* bench can place the macro with the sequencer's logic run by co-simulation
* (benches/sequencer_cosim.sp). eucrad, the product's top level, is
* eucrad_power with the kit-cell sequencer.

.subckt eucrad_power rf vstore vldo rst_n pgood gnd
*.pininfo rf:I vstore:B vldo:O rst_n:O pgood:B gnd:B

* storage domain
xcore       rf vstore vstore vref ib_det ref_ok det det_b gnd  core
xreference  vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok gnd  reference
xclamp      vstore vref ib_clamp ref_ok gnd                    clamp
xldo        vstore det vref ib_ldo vldo gnd           ldo
xhold       vstore det_b rst_n pgood gnd              pgood_hold

* rail domain
xshifter    det det_b ib_ls vldo rst_n gnd            level_shifter

* wire loads
* Estimates for routing between blocks, about 0.2 fF/um over 50 to 150 um.
xwvref      vref   gnd  cparasitic  c=20f
xwrefok     ref_ok gnd  cparasitic  c=15f
xwdet       det    gnd  cparasitic  c=15f
xwdetb      det_b  gnd  cparasitic  c=15f
xwrst       rst_n  gnd  cparasitic  c=10f
xwpgood     pgood  gnd  cparasitic  c=10f
xwvstore    vstore gnd  cparasitic  c=60f
xwvldo      vldo   gnd  cparasitic  c=40f

.ends eucrad_power

.subckt eucrad rf vstore vldo clk pgood gnd
*.pininfo rf:I vstore:B vldo:O clk:I pgood:O gnd:B
xpower      rf vstore vldo rst_n pgood gnd            eucrad_power
xsequencer  clk rst_n pgood vldo gnd                  sequencer
.ends eucrad
