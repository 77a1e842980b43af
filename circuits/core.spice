* ------------------------------------------------------------------------------
* core.spice    Rectifier and detector, the drawn core
* ------------------------------------------------------------------------------

.subckt core rf vstore vsense vref ib_det ref_ok det det_b gnd
*.pininfo rf:I vstore:B vsense:I vref:I ib_det:I ref_ok:I det:O det_b:O gnd:B

xrectifier  rf vstore gnd                                   rectifier
xdetector   vstore vsense vref ib_det ref_ok det det_b gnd  detector

.ends core
