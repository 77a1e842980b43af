* ------------------------------------------------------------------------------
* core.spice    Rectifier and detector, the drawn core
* ------------------------------------------------------------------------------

.subckt core rf vstore vsense vref ib_det det det_b gnd

xrectifier  rf vstore gnd                         rectifier
xdetector   vstore vsense vref ib_det det det_b gnd  detector

.ends core
