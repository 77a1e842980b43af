.. ------------------------------------------------------------------------------
.. ci_time.rst    CI run time of every bench and corner
.. ------------------------------------------------------------------------------

==================
EUCRAD CI run time
==================

1 Budget
========

CI time is budgeted like current or area. ``.ci/run`` on a clean clone with
an empty HOME must end within 30 minutes of wall time on 8 cores and within
150 CPU-minutes in all (user plus system time of the whole run), so that a
machine with 2 cores still lands within CI's limit of 120 minutes a run. A
new bench states its time at each corner here.

The clean-clone CI run of commit 7ceabd8 (empty HOME, 8 cores, nothing else
running) ended SIGNOFF OPEN for both configurations after 2115 s of wall
time (35.2 minutes) and 227.4 CPU-minutes (225.7 user, 1.8 system). Both
figures are over the budget, which is not yet met. The review's run of
commit 620e412 had taken 3713 s and 380 CPU-minutes.

2 Time of each bench
====================

The table below gives, for that run, the minutes that each bench's runs held
a core at each corner, and its longest single run. It is printed by ``make
ci-time`` (scripts/ci_time.py) from the times at which signoff wrote each
run's command line and finished its log. Runs of a planted fault are listed
apart. The sum exceeds the CPU time, because runs that share the machine
wait on its memory.

::

    Bench                                         Runs      tt    slow    fast  Longest
    system                                           3    19.3    19.7    19.6     19.7
    lv_stress                                        3    11.7    11.9    11.1     11.9
    model                                            3     9.1     9.2     8.8      9.2
    coldstart                                        3     5.6     5.2     5.6      5.6
    level_shifter                                   60     4.4     4.0     3.7      0.3
    surge                                            3     3.6     3.9     3.6      3.9
    sensitivity                                      3     6.8     2.1     1.4      6.8
    clamp_leak                                       3     0.0    10.0     0.0     10.0
    efficiency                                       3     2.9     3.5     3.2      3.5
    brownout                                         3     3.3     3.3     2.8      3.3
    core_efficiency                                  3     3.0     3.6     2.3      3.6
    detector                                        60     2.2     2.1     1.7      0.2
    quiescent                                        1     4.4     0.0     0.0      4.4
    sequencer_tran                                   3     1.0     1.0     1.0      1.0
    ripple                                           3     0.8     0.8     0.8      0.8
    decision                                         3     0.7     0.8     0.8      0.8
    logic_flow                                       1     1.4     0.0     0.0      1.4
    clamp_ac                                         3     0.1     1.1     0.1      1.1
    rectifier_stage                                  3     0.2     0.2     0.2      0.2
    clamp_step                                       3     0.1     0.1     0.1      0.1
    ldo_ac                                          27     0.1     0.1     0.1      0.0
    rail                                             3     0.1     0.1     0.1      0.1
    refstart                                         3     0.0     0.0     0.0      0.0
    ldo_enable                                       3     0.0     0.0     0.0      0.0
    logic_bench                                      1     0.0     0.0     0.0      0.0
    logic_reset                                      1     0.0     0.0     0.0      0.0
    detector (fault detector_divider_width)         60     2.0     2.2     1.7      0.2
    core_efficiency (fault rectifier_switch_width)     3     9.6     5.8     8.4      9.6
    logic_bench (fault sequencer_seventh_edge)       1     0.0     0.0     0.0      0.0
    All runs, core-minutes                               259.9

``system`` is the longest single run. Its three corners started in the
first batch and ended after about 20 minutes, while the other runs queued on
the remaining five workers, so ``lv_stress`` and the faults of
signoff/eucrad.toml started only in the last 10 minutes.

3 Levers
========

Each lever below keeps every row, corner, sample count and limit. Where a
step or a search changed, one comparison at tt shows that the figures moved
by less than a tenth of their margin (``signoff sim`` at tt, extracted core,
other blocks schematic, unless stated).

The sequencer's logic runs by co-simulation in the macro benches that do not
test its transistors (``system``, ``efficiency``, ``sensitivity``,
``coldstart``, ``surge``, ``brownout``). benches/sequencer_cosim.sp runs the
synthesised gate netlist in Icarus through d_cosim and drives ``pgood`` onto
the rail through a kit buffer. ``sequencer_tran`` and ``quiescent`` keep the
kit cells. The table below compares the kit-cell and co-simulated runs at
tt.

.. list-table::
   :header-rows: 1

   * - Bench
     - Kit cells (s)
     - Co-simulation (s)
     - Figures, kit cells then co-simulation
   * - ``system``
     - 2087
     - 940
     - ``vldo`` 1.21427 and 1.21369 V, ``pgood`` at 8.7532 and 8.7537 us,
       8 edges in both
   * - ``efficiency``
     - 691
     - 334
     - 34.383 and 34.431%, ``i_rise_ua`` 20.013 and 19.983 uA
   * - ``sensitivity``
     - 746
     - 318
     - margin -0.59273 and -0.59268 V
   * - ``coldstart``
     - 767
     - 346
     - least net current 12.803 uA in both, no step with ``det`` high

The held-voltage searches of ``efficiency`` and ``core_efficiency`` take
their charge-current trial at 1.73 V as the first trial, step along the
corner's chord slope, and stop once the net current is within 0.1 uA (at
most 6 mV of ``vstore`` and 0.25 points of efficiency at the shallowest
slope, at most six trials). At tt with the kit-cell sequencer, ``efficiency``
went from 5 to 2 trials and from 715 to 272 s, with 34.383 and 34.389% and
20.013 uA in both. ``sensitivity`` starts at the corner's last steady point
and stops on a residual of 30 nA or a sign change held within 10 mV.

The detector bench runs at a maximum step of 0.5 us instead of 0.2 us. Over
the 20 typical samples its thresholds moved by at most 0.035 mV, against
1.1 mV for a tenth of the least margin (the rising threshold at fast). The
cold start's threshold ramp runs at 200 ns instead of 50 ns, which gave the
same threshold at tt (1.76871 V) in 14.7 instead of 40.6 s.

Three steps were tried and kept as they were, each a failure note: the level
shifter at 100 ns moved one release by 29 mV (doc/failures.rst, note 32), the
detector at 1 us stopped one sample (note 33), and the power-up at 100 ps
delayed ``det`` by 2.3 us (note 36). A relative tolerance of 1e-3 in the
level shifter bench moved a release by 50 mV and was not kept.

The longest runs start first. signoff starts runs in the order of the rows
that need them, locked rows first, so ``system`` starts with the efficiency
and sensitivity runs, and ``coldstart``, ``surge`` and ``brownout`` lead the
own rows.

The switch-width fault stays on ``core_efficiency``, now about 2 to 4
minutes a corner. ``rectifier_stage`` builds its stage in its own deck and
does not see the slip, so it cannot catch it. The detector fault reruns
``detector``, which the coarser step made cheaper.

4 Floor
=======

``system`` sets the floor of the wall time. Its 10 us of 900 MHz transient
at a 50 ps step took 19.3 to 19.7 minutes a corner in the CI run, and 15.6
minutes at tt alone on an idle machine. The levers that remain are the
queue behind it and the share of the other benches: ``lv_stress`` (11 to 12
minutes a corner, its 1.5 us free run at 0 dBm), ``model`` (about 9 minutes
a corner, most of it the storage staircase at a 50 ns step and the
transistor reference's three held trials) and ``clamp_leak`` at slow
(10 minutes). None of them was shortened in this run.

5 Typical power-up run
======================

``make sim`` from a fresh clone of commit e5f6158 with an empty HOME took
1118 s of wall time (18.6 minutes, with the install of matplotlib into
build/venv) and 1117 CPU-seconds, against 41.5 minutes with the kit-cell
sequencer.
