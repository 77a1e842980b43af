.. ------------------------------------------------------------------------------
.. datasheet.rst    EUCRAD power macro datasheet
.. ------------------------------------------------------------------------------

=========================================================
EUCRAD, 900 MHz RF energy-harvesting power macro on SG13G2
=========================================================

1 Description
=============

EUCRAD powers a batteryless sensor chip from 900 MHz RF. A three-stage
voltage doubler of sg13_lv devices, fed from a 50 ohm source through an
off-chip L match, charges a 2.2 nF storage capacitor on ``vstore``. A
hysteresis detector enables a two-stage LDO once ``vstore`` passes about
1.77 V, the LDO brings up the 1.2 V rail ``vldo``, and a sequencer on the
rail raises ``pgood`` eight cycles of the 2 MHz clock after its reset is
released. A subthreshold reference biases every block on ``vstore``, and a
clamp shunts the node above about 2.0 V. Every block on ``vstore`` uses
sg13_hv devices.

The block diagram shows the signal flow.

::

                     off-chip           core
     50 ohm, 900 MHz  Cs            +--------------------+
     source ----------||---+--- rf -| rectifier (3 SVC)  |--+----------------- vstore (2.2 nF)
                           |        |                    |  |  |       |
                        Lp, Q 30    | detector  <- vsense|--+  clamp   reference -> vref, bias, ref_ok
                           |        |   det, det_b       |                 |
                          gnd       +--------------------+                 v
                                         | det (en)                 ldo ---+--> vldo (1.2 V, 50 pF)
                                         +--> level shifter --------> rst_n |
                             clk (2 MHz) ----------------------------> sequencer --> pgood

2 Pins
======

The macro ``eucrad`` (circuits/eucrad.spice) has the following pins.

========== ========= ======== ================================================
Pin        Direction Domain   Function
========== ========= ======== ================================================
``rf``     input     RF       Rectifier input from the off-chip match
``vstore`` inout     storage  Storage node, 2.2 nF off-chip
``vldo``   output    rail     Regulated 1.2 V supply of the sensor chip
``clk``    input     rail     2 MHz clock
``pgood``  output    rail     Power-good, high eight cycles after release
``gnd``    ground             Substrate and return
========== ========= ======== ================================================

3 Operating conditions
======================

The macro is specified and signed off over the following conditions.

============================== ==================================================
Condition                      Value
============================== ==================================================
RF input                       900 MHz from 50 ohm, -10 dBm nominal
Off-chip match                 0.570 pF series, 43.0 nH shunt coil of Q 30
Storage capacitor              2.2 nF
``vstore``                     1.4 to 2.2 V
Rail load                      0 to 20 uA, 50 pF
Clock                          2 MHz, rail levels
Temperature                    0 to 70 C
Sign-off corners               tt (27 C, 1.8 V), slow (ss, 0 C, 1.4 V, wcs
                               passives), fast (ff, 70 C, 2.2 V, bcs passives)
============================== ==================================================

4 Characteristics
=================

Every figure below is printed by ``signoff sim signoff/eucrad.toml BENCH
--corner C`` or by the same bench inside ``signoff run`` on the blocks as
committed. The netlist column says what was simulated. The core (rectifier
and detector) comes from its extracted layout, and the reference, LDO, clamp,
level shifter and sequencer from their schematics. Ranges over mismatch are
20 samples. The logic rows have no corner, and ``logic_flow`` prints its
slack at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell
libraries.

.. list-table::
   :header-rows: 1
   :widths: 30 13 14 14 10 10 10

   * - Row
     - Bench
     - Netlist
     - Limit
     - tt
     - slow
     - fast
   * - Efficiency at -10 dBm, 80 kohm (%)
     - ``efficiency``
     - extracted core
     - at least 25, stretch 35 at tt
     - 34.7
     - 29.7
     - 31.1
   * - Match share (%)
     - ``efficiency``
     - extracted core
     -
     - 72.2
     - 67.5
     - 75.1
   * - Current into ``vstore`` at 1.73 V (uA)
     - ``efficiency``
     - extracted core
     - at least 14.5
     - 20.2
     - 18.6
     - 16.9
   * - Stretch: ``vstore`` at -18 dBm, no load, less the rising threshold (V)
     - ``sensitivity``
     - extracted core
     - stretch, at least 0
     - -0.557
     - -1.372
     - -0.593
   * - Power-up: ``vldo`` at 10 us (V)
     - ``system``
     - extracted core
     - 1.12 to 1.28
     - 1.214
     - 1.179
     - 1.220
   * - Power-up: ``pgood`` at 10 us (V)
     - ``system``
     - extracted core
     - at least 0.84
     - 1.214
     - 1.179
     - 1.220
   * - Rising threshold (V)
     - ``detector``
     - extracted core
     - 1.65 to 1.85
     - 1.717 to 1.822
     - 1.690 to 1.800
     - 1.742 to 1.839
   * - Falling threshold (V)
     - ``detector``
     - extracted core
     - at least 1.40
     - 1.549 to 1.650
     - 1.506 to 1.629
     - 1.549 to 1.641
   * - Hysteresis (V)
     - ``detector``
     - extracted core
     - 0.12 to 0.25
     - 0.162 to 0.177
     - 0.165 to 0.183
     - 0.187 to 0.202
   * - Transitions on a rippled fall
     - ``ripple``
     - extracted core
     - exactly 1
     - 1
     - 1
     - 1
   * - Detector decision, rising (us)
     - ``decision``
     - extracted core
     - at most 0.3
     - 3.26
     - 8.43
     - 2.41
   * - Detector decision, falling (us)
     - ``decision``
     - extracted core
     - at most 0.3
     - 3.34
     - 9.01
     - 1.86
   * - LDO phase margin, worst of grid (deg)
     - ``ldo_ac``
     - schematic
     - at least 45
     - 57.6
     - 63.5
     - 51.8
   * - LDO enable to 0.9 V (us)
     - ``ldo_enable``
     - schematic
     - at most 1.0
     - 0.23
     - 0.32
     - 0.35
   * - Reference within 2% at ``vstore`` (V)
     - ``refstart``
     - schematic
     - at most 1.40
     - 1.264
     - 1.314
     - 1.173
   * - Reference at 2.2 V (V)
     - ``refstart``
     - schematic
     - at least 0.3
     - 0.860
     - 0.847
     - 0.865
   * - ``vldo`` at ``vstore`` = 1.40 V (V)
     - ``rail``
     - schematic
     - 1.12 to 1.28
     - 1.213
     - 1.192
     - 1.221
   * - Quiescent current at 1.8 V (uA)
     - ``quiescent``
     - extracted core
     - at most 3.5
     - 3.24
     -
     -
   * - Clamp current at 1.85 V (nA)
     - ``clamp_leak``
     - schematic
     - at most 50
     - 8.9
     - 5.2
     - 25.1
   * - Clamp knee at 1 uA (V)
     - ``clamp_leak``
     - schematic
     - 1.9885 to 2.1115
     - 2.014
     - 1.994
     - 2.022
   * - Clamp peak after 0.2 mA step (V)
     - ``clamp_step``
     - schematic
     - below 2.2
     - 2.158
     - 2.139
     - 2.162
   * - Clamp loop phase margin (deg)
     - ``clamp_ac``
     - schematic
     - at least 45
     - 63.3
     - 63.5
     - 60.7
   * - Cold start: steps with ``det`` high
     - ``coldstart``
     - extracted core
     - 0
     - 0
     - 0
     - 0
   * - Cold start: least net current (uA)
     - ``coldstart``
     - extracted core
     - above 0
     - 12.8
     - 11.9
     - 7.3
   * - Stage reverse charge at 0.62 V (%)
     - ``rectifier_stage``
     - schematic
     - at most 15
     - 6.8
     - 1.6
     - 14.8
   * - Reset release, 0.03 V/us rail ramp (V)
     - ``level_shifter``
     - schematic
     - 0.7 to 0.9
     - 0.763 to 0.799
     - 0.754 to 0.793
     - 0.749 to 0.787
   * - Reset release, 0.3 V/us rail ramp (V)
     - ``level_shifter``
     - schematic
     - 0.7 to 0.9
     - 0.776 to 0.821
     - 0.769 to 0.819
     - 0.763 to 0.804
   * - Reset release, 3 V/us rail ramp (V)
     - ``level_shifter``
     - schematic
     - 0.7 to 0.9
     - 0.809 to 0.857
     - 0.823 to 0.869
     - 0.786 to 0.834
   * - Clock edges, release to ``pgood``, sequencer alone
     - ``sequencer_tran``
     - schematic
     - exactly 8
     - 8
     - 8
     - 8
   * - Highest ``pgood`` before the release, rail rising from 0 V (mV)
     - ``pgood_hold``
     - schematic
     - at most 100
     - 0.40
     - 0.30
     - 0.18
   * - Clock edges, release to ``pgood``, sequencer on the LDO's rail
     - ``pgood_hold``
     - schematic
     - exactly 8
     - 8
     - 8
     - 8
   * - Model ``vstore`` against the extracted transistors, -10 dBm, 80 kohm (%)
     - ``model``
     - model, extracted core
     - at most 5
     - 0.09
     - 0.26
     - 0.13
   * - Failed checks around the model (count)
     - ``logic_bench``
     - RTL, model
     - 0
     - 0
     -
     -
   * - Unknown outputs in the reset test (count)
     - ``logic_reset``
     - RTL, kit cells
     - 0
     - 0
     -
     -
   * - Routing violations of the sequencer (count)
     - ``logic_flow``
     - routed sequencer
     - 0
     - 0
     -
     -
   * - Worst slack, slow and fast kit corners, 5% derate (ns)
     - ``logic_flow``
     - routed sequencer
     - at least 0
     -
     - 0.41
     - 0.14


5 Power-up
==========

The power-up run (``system`` bench) starts from the operating point with
``vstore`` 20 mV below the rising threshold that the same deck measures on an
idle 1 V/ms ramp, then applies -10 dBm with the 2 MHz clock and a 10 uA rail
load (120 kohm and 50 pF). The times below count from that start (``system``
runs of the clean-clone CI run of commit be80f6e, extracted core, other
blocks schematic).

=================================== ======= ======= =======
Step                                tt      slow    fast
=================================== ======= ======= =======
Measured rising threshold (V)       1.769   1.743   1.786
``vstore`` passes the threshold     2.65    2.91    3.28
``det`` high (us)                   4.74    5.31    5.00
``rst_n`` released (us)             4.96    5.86    5.16
``vldo`` past 0.9 V (us)            4.99    5.99    5.18
``pgood`` high (us)                 8.75    9.75    8.75
``vldo`` at 10 us (V)               1.214   1.179   1.220
Clock edges, release to ``pgood``   8       8       8
=================================== ======= ======= =======

The detector decides 2.08, 2.40 and 1.72 us after the crossing (tt, slow,
fast), so ``pgood`` at slow rises 0.25 us before the 10 us mark.

While the rail is too low for the sequencer's flip-flops to take their
reset, their outputs can rise to about 0.3 V. ``pgood`` is
therefore held at ground from the storage domain by ``pgood_hold``, a latch
on ``vstore`` that ``det_b`` sets and ``rst_n`` clears, and an hv NMOS clamp
on the pin. The ``pgood_hold`` bench powers the reference, LDO, level shifter,
hold and kit-cell sequencer from a held ``vstore``, steps ``det`` behind
10 kohm and gives the following figures (``signoff sim``, schematic).

=================================== ======= ======= =======
Figure                              tt      slow    fast
=================================== ======= ======= =======
Highest ``pgood`` before release    0.40 mV 0.30 mV 0.18 mV
``rst_n`` released (us)             0.51    0.92    0.45
``vldo`` from 0.9 to 1.12 V (us)    0.52    0.88    0.31
Clock edges, release to ``pgood``   8       8       8
=================================== ======= ======= =======

Without the hold, the same bench showed 158, 121 and 110 mV on ``pgood``
before the release. The plot is
drawn by scripts/plot_system.py from the tt run made before the detector's
re-route (``pgood`` at 9.25 us), and was not redrawn since.

.. image:: system_tt.png
   :width: 600

6 Efficiency over input power and load
======================================

``make sweep`` records the steady ``vstore`` and the efficiency at typical
over input power into 80 kohm and over load at -10 dBm, and the clamp at
0 dBm at slow and fast (doc/sweep.rst, extracted core, other blocks
schematic, run before the reference's ``ib_det`` output was doubled). The
efficiency peaks at 34.7% at -10 dBm and falls to 5.6% at 0 dBm, where the
clamp holds ``vstore`` near 2.1 V. The -25 dBm point has no figure, because
its root lies below the search's 0.5 mV floor. The plot is drawn by
scripts/sweep.py.

.. image:: sweep.png
   :width: 600

7 Layout
========

The core is drawn by layout/core.py from the kit's PCells (``make layout``).
It measures 82,546 um2 (``core.area_um2``) with 1,233 fF of extracted wiring
(``core.wiring_fF``), and its DRC is clean in the kit's deck
(``signoff run signoff/core.toml``). The picture below is drawn by
scripts/plot_layout.py (``make layout-plot``).

.. image:: core_layout.png
   :width: 600

8 Open items
============

The rows and parts below are open, each listed with its figure and reason
in signoff/pending, which CI prints.

- The detector's decision takes microseconds against 0.3 us (``decision``
  rows). Three comparator changes on the schematic did not reach it
  (doc/failures.rst, note 18), and the extracted wiring slowed it further
  (note 25). The re-route of the comparator's nets (note 29) brought it to
  3.26 and 3.34 us at tt. The follower's dead band at ``x`` sets the time, and
  a comparator without it is not built yet.
- The core's LVS in signoff cannot read the isolated p-wells (``isolbox``),
  so ``make layout`` matches the layout without them and the simulated
  netlist adds them back.
- The rectifier's threshold compensation is static and partial, not
  synchronous (doc/plan_changes.rst, section 1).

The planted circuit fault that moves the model's figure (rectifier NMOS
switches at a tenth of their width) is caught by the core's charge-current
row (``core_charge``, 13.1 against at least 14.5 uA at tt), not by the
model's own row. The model is characterised from the same circuit and
follows the slip, so its error moves only from 0.09 to 0.95 % at tt (``model``
bench on the patched copy, extracted core).

The stretch rows are printed and gate nothing. At tt the efficiency
(34.7%) misses the 35% stretch, and at -18 dBm with no load ``vstore``
does not reach the rising threshold at any corner (``sensitivity``).
