.. ------------------------------------------------------------------------------
.. crossings.rst    Shortest benches at the corner crossings
.. ------------------------------------------------------------------------------

=======================
EUCRAD corner crossings
=======================

Each block's shortest testbench is run once at four crossings of process,
temperature, supply and passives that the specification's ranges allow but
that the typical, slow and fast sign-off corners do not reach. The runs are
made by ``make crossings`` outside ``make check``, and this page is generated
by ``scripts/crossings.py`` from their logs, so it must not be edited by hand.
Every figure comes from the schematic netlists, at one sample with no
mismatch. The runs were made from commit 00dcfeb with these files changed from it:

- ``benches/coldstart.sp``
- ``benches/decision.sp``
- ``benches/detector.sp``
- ``benches/efficiency.sp``
- ``benches/level_shifter.sp``
- ``benches/lv_stress.sp``
- ``benches/quiescent.sp``
- ``benches/ripple.sp``
- ``benches/sensitivity.sp``
- ``benches/system.sp``
- ``circuits/level_shifter.spice``
- ``signoff/eucrad.toml``
- ``signoff/pending``

1 Crossings
===========

The crossings are declared in ``benches/crossings.toml`` as follows.

+-----------------+-----+-----------------+---------+-----------+-----------+------------+
| Crossing        | MOS | Temperature (C) | vdd (V) | vrail (V) | Resistors | Capacitors |
+=================+=====+=================+=========+===========+===========+============+
| ss_cold_low     | ss  | 0               | 1.4     | 1.12      | typical   | typical    |
+-----------------+-----+-----------------+---------+-----------+-----------+------------+
| ff_hot_low      | ff  | 70              | 1.4     | 1.12      | typical   | typical    |
+-----------------+-----+-----------------+---------+-----------+-----------+------------+
| ss_passives_bcs | ss  | 0               | 1.4     | 1.12      | bcs       | bcs        |
+-----------------+-----+-----------------+---------+-----------+-----------+------------+
| ff_passives_wcs | ff  | 70              | 2.2     | 1.28      | wcs       | wcs        |
+-----------------+-----+-----------------+---------+-----------+-----------+------------+

Benches that hold the storage node themselves ignore vdd. The ``ldo_ac``
bench runs at each crossing's own supply over loads of 0, 1 and 20 uA, and
a range in its figures spans those loads.

2 Results
=========

The figures below are those that a row of the sign-off configuration
names, followed by the others that each deck echoes, in the unit that
its name ends with. Each named figure is held to its row, except rows set
at the typical corner alone. A value outside its row is marked (missed).

2.1 Reference
-------------

The reference figures are listed per crossing.

+----------+-------------+-------------+------------+-----------------+-----------------+----------------------------------+
| Bench    | Figure      | ss_cold_low | ff_hot_low | ss_passives_bcs | ff_passives_wcs | Row                              |
+==========+=============+=============+============+=================+=================+==================================+
| refstart | vup_v       | 1.33        | 1.162      | 1.348           | 1.152           | reference_startup: at most 1.4 V |
+----------+-------------+-------------+------------+-----------------+-----------------+----------------------------------+
| refstart | vref_v      | 0.8466      | 0.8651     | 0.8465          | 0.8652          | reference_on: at least 0.3 V     |
+----------+-------------+-------------+------------+-----------------+-----------------+----------------------------------+
| refstart | refok_v     | 0.8801      | 0.6694     | 0.8814          | 0.6704          | -                                |
+----------+-------------+-------------+------------+-----------------+-----------------+----------------------------------+
| refstart | vref_140_v  | 0.8388      | 0.8636     | 0.8371          | 0.8637          | -                                |
+----------+-------------+-------------+------------+-----------------+-----------------+----------------------------------+
| refstart | vref_vdd_v  | 0.8442      | 0.8631     | 0.8442          | 0.8645          | -                                |
+----------+-------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rail     | vldo_v      | 1.192       | 1.221      | 1.192           | 1.221           | rail_low_input: 1.12 to 1.28 V   |
+----------+-------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rail     | vldo_0ua_v  | 1.193       | 1.221      | 1.193           | 1.221           | -                                |
+----------+-------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rail     | vldo_20ua_v | 1.192       | 1.219      | 1.192           | 1.219           | -                                |
+----------+-------------+-------------+------------+-----------------+-----------------+----------------------------------+

2.2 Detector
------------

The detector figures are listed per crossing.

+----------+---------+-------------+------------+-----------------+-----------------+-------------------------------------+
| Bench    | Figure  | ss_cold_low | ff_hot_low | ss_passives_bcs | ff_passives_wcs | Row                                 |
+==========+=========+=============+============+=================+=================+=====================================+
| detector | vrise_v | 1.732       | 1.781      | 1.732           | 1.781           | detector_rising: 1.65 to 1.85 V     |
+----------+---------+-------------+------------+-----------------+-----------------+-------------------------------------+
| detector | vfall_v | 1.581       | 1.597      | 1.581           | 1.597           | detector_falling: at least 1.4 V    |
+----------+---------+-------------+------------+-----------------+-----------------+-------------------------------------+
| detector | hyst_v  | 0.1507      | 0.1834     | 0.1504          | 0.1835          | detector_hysteresis: 0.12 to 0.25 V |
+----------+---------+-------------+------------+-----------------+-----------------+-------------------------------------+
| detector | vref_v  | 0.8455      | 0.8643     | 0.8455          | 0.8643          | -                                   |
+----------+---------+-------------+------------+-----------------+-----------------+-------------------------------------+

2.3 LDO
-------

The LDO figures are listed per crossing.

+------------+-------------+----------------------+------------------------+-----------------------+-----------------------+-----------------------------------+
| Bench      | Figure      | ss_cold_low          | ff_hot_low             | ss_passives_bcs       | ff_passives_wcs       | Row                               |
+============+=============+======================+========================+=======================+=======================+===================================+
| ldo_enable | t09_us      | 0.4134               | 0.2254                 | 0.5089                | 0.1958                | ldo_enable_time: at most 1 us     |
+------------+-------------+----------------------+------------------------+-----------------------+-----------------------+-----------------------------------+
| ldo_enable | vldo_peak_v | 1.201                | 1.201                  | 1.201                 | 1.201                 | ldo_enable_peak: at most 1.28 V   |
+------------+-------------+----------------------+------------------------+-----------------------+-----------------------+-----------------------------------+
| ldo_enable | vldo_v      | 1.201                | 1.201                  | 1.201                 | 1.201                 | -                                 |
+------------+-------------+----------------------+------------------------+-----------------------+-----------------------+-----------------------------------+
| ldo_ac     | pm_deg      | 73.96 to 98.72       | 55.76 to 100           | 81.48 to 94.77        | 58.44 to 97.63        | ldo_phase_margin: at least 45 deg |
+------------+-------------+----------------------+------------------------+-----------------------+-----------------------+-----------------------------------+
| ldo_ac     | ugf_hz      | 5.19e+05 to 6.97e+05 | 2.024e+05 to 4.536e+05 | 4.25e+05 to 5.295e+05 | 1.87e+05 to 6.701e+05 | -                                 |
+------------+-------------+----------------------+------------------------+-----------------------+-----------------------+-----------------------------------+

2.4 Clamp
---------

The clamp figures are listed per crossing.

+------------+-----------+-------------+------------+-----------------+-----------------+------------------------------+
| Bench      | Figure    | ss_cold_low | ff_hot_low | ss_passives_bcs | ff_passives_wcs | Row                          |
+============+===========+=============+============+=================+=================+==============================+
| clamp_leak | leak_na   | 5.249       | 25.06      | 5.24            | 25.06           | clamp_leakage: at most 50 nA |
+------------+-----------+-------------+------------+-----------------+-----------------+------------------------------+
| clamp_leak | knee_v    | 1.994       | 2.021      | 1.994           | 2.021           | clamp_knee: 1.988 to 2.111 V |
+------------+-----------+-------------+------------+-----------------+-----------------+------------------------------+
| clamp_leak | iq_na     | 4.024       | 21.11      | 4.022           | 21.11           | -                            |
+------------+-----------+-------------+------------+-----------------+-----------------+------------------------------+
| clamp_leak | i22_ua    | 1398        | 623.3      | 1399            | 623.3           | -                            |
+------------+-----------+-------------+------------+-----------------+-----------------+------------------------------+
| clamp_step | vpeak_v   | 2.139       | 2.163      | 2.138           | 2.164           | clamp_peak: at most 2.2 V    |
+------------+-----------+-------------+------------+-----------------+-----------------+------------------------------+
| clamp_step | vstart_v  | 2           | 2          | 2               | 2               | -                            |
+------------+-----------+-------------+------------+-----------------+-----------------+------------------------------+
| clamp_step | vsettle_v | 2.076       | 2.159      | 2.071           | 2.159           | -                            |
+------------+-----------+-------------+------------+-----------------+-----------------+------------------------------+

2.5 Rectifier
-------------

The rectifier figures are listed per crossing.

+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| Bench           | Figure            | ss_cold_low | ff_hot_low | ss_passives_bcs | ff_passives_wcs | Row                              |
+=================+===================+=============+============+=================+=================+==================================+
| rectifier_stage | ratio_047_pct     | 0.176       | 3.442      | 0.2008          | 3.343           | stage_reverse_047: at most 15 %  |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rectifier_stage | ratio_062_pct     | 1.732       | 13.56      | 1.916           | 12.92           | stage_reverse_062: at most 15 %  |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rectifier_stage | current_fall_ua_v | 5.198       | 156.8      | 4.836           | 159.7           | stage_stability: at least 0 uA/V |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rectifier_stage | forward_047_fc    | 29.33       | 117.3      | 28.9            | 118.8           | -                                |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rectifier_stage | reverse_047_fc    | 0.05164     | 4.038      | 0.05802         | 3.972           | -                                |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rectifier_stage | forward_062_fc    | 27.08       | 67.09      | 26.78           | 67.06           | -                                |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rectifier_stage | reverse_062_fc    | 0.4692      | 9.101      | 0.5132          | 8.661           | -                                |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rectifier_stage | i_047_ua          | 12.98       | 50.41      | 12.71           | 51.17           | -                                |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rectifier_stage | slope_ua_v        | -5.198      | -156.8     | -4.836          | -159.7          | -                                |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rectifier_stage | slope_low_ua_v    | -3.006      | -54.65     | -3.969          | -58.08          | -                                |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rectifier_stage | slope_high_ua_v   | -8.94       | -171.8     | -8.815          | -175            | -                                |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+
| rectifier_stage | efficiency_pct    | 40.74       | 42.97      | 39.6            | 43.18           | -                                |
+-----------------+-------------------+-------------+------------+-----------------+-----------------+----------------------------------+

2.6 Level shifter
-----------------

The level shifter figures are listed per crossing.

+---------------+------------------+-------------+------------+-----------------+-----------------+--------------------------------------+
| Bench         | Figure           | ss_cold_low | ff_hot_low | ss_passives_bcs | ff_passives_wcs | Row                                  |
+===============+==================+=============+============+=================+=================+======================================+
| level_shifter | vrel_slow_v      | 0.7736      | 0.7688     | 0.7735          | 0.7712          | shifter_hold_slow_ramp: 0.7 to 0.9 V |
+---------------+------------------+-------------+------------+-----------------+-----------------+--------------------------------------+
| level_shifter | vrel_mid_v       | 0.7881      | 0.7805     | 0.7878          | 0.7766          | shifter_hold_mid_ramp: 0.7 to 0.9 V  |
+---------------+------------------+-------------+------------+-----------------+-----------------+--------------------------------------+
| level_shifter | vrel_fast_v      | 0.8388      | 0.8099     | 0.8376          | 0.8118          | shifter_hold_fast_ramp: 0.7 to 0.9 V |
+---------------+------------------+-------------+------------+-----------------+-----------------+--------------------------------------+
| level_shifter | rst_low_margin_v | 0.07359     | 0.06878    | 0.07349         | 0.07121         | -                                    |
+---------------+------------------+-------------+------------+-----------------+-----------------+--------------------------------------+
| level_shifter | rst_high_v       | 1.12        | 1.12       | 1.12            | 1.28            | -                                    |
+---------------+------------------+-------------+------------+-----------------+-----------------+--------------------------------------+
| level_shifter | ib_ls_na         | 10.51       | 27.2       | 10.51           | 27.53           | -                                    |
+---------------+------------------+-------------+------------+-----------------+-----------------+--------------------------------------+

2.7 Sequencer
-------------

The sequencer figures are listed per crossing.

+----------------+----------------+-------------+------------+-----------------+-----------------+-----------------------------+
| Bench          | Figure         | ss_cold_low | ff_hot_low | ss_passives_bcs | ff_passives_wcs | Row                         |
+================+================+=============+============+=================+=================+=============================+
| sequencer_tran | release_cycles | 8           | 8          | 8               | 8               | sequencer_cycles: exactly 8 |
+----------------+----------------+-------------+------------+-----------------+-----------------+-----------------------------+
| sequencer_tran | pgood_v        | 1.12        | 1.12       | 1.12            | 1.28            | -                           |
+----------------+----------------+-------------+------------+-----------------+-----------------+-----------------------------+

3 Misses
========

A figure outside its row and a run that gave no figure are both misses.

3.1 Figures outside a row
-------------------------

Every judged figure meets its row at every crossing.

3.2 Runs that failed
--------------------

Every run completed and printed every figure that its deck echoes.

4 Runs
======

Each figure above comes from one of these runs of ``signoff sim``.

+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| Bench           | Crossing        | Netlist   | Status    | Run folder                                           |
+=================+=================+===========+===========+======================================================+
| refstart        | ss_cold_low     | schematic | completed | build/crossings/refstart.ss_cold_low/spec            |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| refstart        | ff_hot_low      | schematic | completed | build/crossings/refstart.ff_hot_low/spec             |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| refstart        | ss_passives_bcs | schematic | completed | build/crossings/refstart.ss_passives_bcs/spec        |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| refstart        | ff_passives_wcs | schematic | completed | build/crossings/refstart.ff_passives_wcs/spec        |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| rail            | ss_cold_low     | schematic | completed | build/crossings/rail.ss_cold_low/spec                |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| rail            | ff_hot_low      | schematic | completed | build/crossings/rail.ff_hot_low/spec                 |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| rail            | ss_passives_bcs | schematic | completed | build/crossings/rail.ss_passives_bcs/spec            |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| rail            | ff_passives_wcs | schematic | completed | build/crossings/rail.ff_passives_wcs/spec            |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| detector        | ss_cold_low     | schematic | completed | build/crossings/detector.ss_cold_low/spec            |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| detector        | ff_hot_low      | schematic | completed | build/crossings/detector.ff_hot_low/spec             |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| detector        | ss_passives_bcs | schematic | completed | build/crossings/detector.ss_passives_bcs/spec        |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| detector        | ff_passives_wcs | schematic | completed | build/crossings/detector.ff_passives_wcs/spec        |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| ldo_enable      | ss_cold_low     | schematic | completed | build/crossings/ldo_enable.ss_cold_low/spec          |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| ldo_enable      | ff_hot_low      | schematic | completed | build/crossings/ldo_enable.ff_hot_low/spec           |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| ldo_enable      | ss_passives_bcs | schematic | completed | build/crossings/ldo_enable.ss_passives_bcs/spec      |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| ldo_enable      | ff_passives_wcs | schematic | completed | build/crossings/ldo_enable.ff_passives_wcs/spec      |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| ldo_ac          | ss_cold_low     | schematic | completed | build/crossings/ldo_ac.ss_cold_low/spec              |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| ldo_ac          | ff_hot_low      | schematic | completed | build/crossings/ldo_ac.ff_hot_low/spec               |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| ldo_ac          | ss_passives_bcs | schematic | completed | build/crossings/ldo_ac.ss_passives_bcs/spec          |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| ldo_ac          | ff_passives_wcs | schematic | completed | build/crossings/ldo_ac.ff_passives_wcs/spec          |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| clamp_leak      | ss_cold_low     | schematic | completed | build/crossings/clamp_leak.ss_cold_low/spec          |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| clamp_leak      | ff_hot_low      | schematic | completed | build/crossings/clamp_leak.ff_hot_low/spec           |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| clamp_leak      | ss_passives_bcs | schematic | completed | build/crossings/clamp_leak.ss_passives_bcs/spec      |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| clamp_leak      | ff_passives_wcs | schematic | completed | build/crossings/clamp_leak.ff_passives_wcs/spec      |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| clamp_step      | ss_cold_low     | schematic | completed | build/crossings/clamp_step.ss_cold_low/spec          |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| clamp_step      | ff_hot_low      | schematic | completed | build/crossings/clamp_step.ff_hot_low/spec           |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| clamp_step      | ss_passives_bcs | schematic | completed | build/crossings/clamp_step.ss_passives_bcs/spec      |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| clamp_step      | ff_passives_wcs | schematic | completed | build/crossings/clamp_step.ff_passives_wcs/spec      |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| rectifier_stage | ss_cold_low     | schematic | completed | build/crossings/rectifier_stage.ss_cold_low/spec     |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| rectifier_stage | ff_hot_low      | schematic | completed | build/crossings/rectifier_stage.ff_hot_low/spec      |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| rectifier_stage | ss_passives_bcs | schematic | completed | build/crossings/rectifier_stage.ss_passives_bcs/spec |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| rectifier_stage | ff_passives_wcs | schematic | completed | build/crossings/rectifier_stage.ff_passives_wcs/spec |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| level_shifter   | ss_cold_low     | schematic | completed | build/crossings/level_shifter.ss_cold_low/spec       |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| level_shifter   | ff_hot_low      | schematic | completed | build/crossings/level_shifter.ff_hot_low/spec        |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| level_shifter   | ss_passives_bcs | schematic | completed | build/crossings/level_shifter.ss_passives_bcs/spec   |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| level_shifter   | ff_passives_wcs | schematic | completed | build/crossings/level_shifter.ff_passives_wcs/spec   |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| sequencer_tran  | ss_cold_low     | schematic | completed | build/crossings/sequencer_tran.ss_cold_low/spec      |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| sequencer_tran  | ff_hot_low      | schematic | completed | build/crossings/sequencer_tran.ff_hot_low/spec       |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| sequencer_tran  | ss_passives_bcs | schematic | completed | build/crossings/sequencer_tran.ss_passives_bcs/spec  |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+
| sequencer_tran  | ff_passives_wcs | schematic | completed | build/crossings/sequencer_tran.ff_passives_wcs/spec  |
+-----------------+-----------------+-----------+-----------+------------------------------------------------------+

5 Not covered
=============

Mismatch is not applied, so the detector thresholds are judged on the
nominal devices only. The LDO phase margin is taken at the crossing's
supply and not over the whole 1.4 to 2.2 V input range. The quiescent
current and the other rows set at the typical corner alone are not judged.
