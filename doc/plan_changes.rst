.. ------------------------------------------------------------------------------
.. plan_changes.rst    Changes of the architecture since the plan
.. ------------------------------------------------------------------------------

===========================
EUCRAD architecture changes
===========================

The blocks were built to the plan except where this note says otherwise. Each
change below was made because the planned form did not work in simulation,
and each goes through the same review as the plan (doc/design_review.rst,
section 3).

1 Rectifier gate bias
=====================

The plan asks for synchronous self-threshold compensation, with each gate
biased from the neighbouring stage node during its conducting half cycle
only. Two synchronous forms were built. In the first, a small inverter
between the stage's own nodes, driven from ``rf`` through small capacitors,
switched a gate shared by the NMOS and the PMOS. In the second, the inverter
was driven from the stage's own switching node. Both failed. A gate driven
all the way to the far rail makes a stage's current rise with its own
voltage below about 0.6 V a stage, so in the three-stage chain one stage
collapses towards 0 V within 100 ns, and the rectifier delivered about 2 uA at
1.2 to 1.6 V. The inverter's delay also let both switches conduct together
at each transition, and the gate charge cost 4 to 5 uA a stage at 900 MHz.

The built rectifier compensates statically and partially. Each switch gate
sits on an rhigh divider (204 kohm from the switching node, whose mean is
halfway across the stage, and 816 kohm from the far rail), filtered by two
0.94 pF capacitors, so it is biased at 0.6 of the stage voltage from its own
rail. A diode-connected replica of the switch clamps each gate one threshold
above its rail, which pulls the bias back towards half the stage voltage at
the fast corner, where the switches would otherwise conduct backwards in the
blocking half. The switches are lv devices of the shortest length (NMOS
8u/0.13u, PMOS 16u/0.13u) for the highest lv threshold, and the coupling
capacitors are 0.94 pF. Gates stay within the neighbouring nodes. Each
stage's current falls as its own voltage rises at every corner, so the chain
is stable. The input at tt is 1.99 kohm in parallel with 0.18 pF, against the
plan's 1.1 kohm, and the match is set to 43.0 nH and 0.570 pF.

2 Reference valid flag
======================

The plan offers two ways to keep ``det`` low and the shunt off until the
reference is valid. The reference has a ``ref_ok`` output, which a sense
device on ``vref`` raises once ``vref`` passes about 0.7 V with the core
current up. ``ref_ok`` gates the detector's output and the clamp's first tail,
and pulls the shunt gate low while it is low. The reference's ports become
``vstore vref ib_det ib_clamp ib_ldo ib_ls ref_ok gnd``, the detector's
``vstore vsense vref ib_det ref_ok det det_b gnd`` and the clamp's ``vstore
vref ib_clamp ref_ok gnd``. The core gains the ``ref_ok`` port.

3 Clamp comparator
==================

The plan asks for a low-gain comparator, for example one pair mirrored into
the shunt, so that the storage capacitor is the loop's one dominant pole. A
single tail-limited pair cannot span 1 uA to 0.2 mA of shunt current within
the 150 mV between the knee and 2.2 V. The built clamp cascades five
differential pairs (NMOS, PMOS, NMOS, PMOS, NMOS), each offset against the
tap and each tail the mirrored output of the pair before, so their
exponential gains multiply and every internal node's current grows with the
shunt current. Pairs 1, 2 and 5 pair a short device with a long one, so that
the short device's larger process shift cancels most of the shift of
``vref`` at the knee. The internal poles then track the loop's crossover, which
stays below them, and the storage capacitor remains the dominant pole. The
divider is seven identical hv PMOS diodes tapped at 3/7, with a capacitor
divider in the same ratio beside it, because the stack carries well under
1 nA at slow and its tap would otherwise be a low pole.

4 Detector comparator
=====================

The plan takes the hysteresis from positive feedback inside the comparator.
A pair with cross-coupled loads met every threshold row but decided 7 to
13 us after the tap crossed the threshold at 3 mV/us, because the cut-off
side of the latch had to fall about 0.4 V, driven only by the slowly growing
pair imbalance. The built detector keeps the divider of four identical
diode-connected hv PMOS (tap at one half) and adds a matched pair of MIM
capacitors in the same ratio, because the stack's 0.5 nA at slow lags a
6 V/ms ramp by 1.8 us. An hv NMOS pair (14u/2u against 8u/2u, 60 nA tail)
compares the tap with ``vref``. The output switches a 3.6-fold larger diode
load onto one side of the pair or the other, which places the two trips about
90 mV apart at the tap, and this switched load is the positive feedback that
completes each flip. The pair's current difference is compared at a node
held near its trip by two minimal followers, so that node never swings to a
rail. A NAND of the comparator, ``ref_ok`` and a bias-present flag forms
``det_b``. The detector draws 194 nA at 1.8 V and tt.


5 Power-good hold
=================

The plan lets the sequencer's reset keep power-good low until release. The
kit's flip-flops take their reset only once the rail passes about 0.5 V, so
while the rail rises their output floats to 0.1 to 0.3 V, and a block on the
rail could read that as high. A small latch on ``vstore`` (``pgood_hold``)
therefore holds the pin low with an hv NMOS clamp. ``det_b`` sets the latch
before the rail starts, and ``rst_n`` clears it at release, so the hold also
returns in a brown-out. Neither state of the latch draws current. The macro's
power block ``eucrad_power`` gains the ``pgood`` port, on which the clamp
acts.
