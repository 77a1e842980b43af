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

The clean-clone CI run of commit 327941e (empty HOME, 8 cores, nothing else
running) ended SIGNOFF OPEN for both configurations after 1241 s of wall
time (20.7 minutes) and 152.9 CPU-minutes (151.7 user, 1.3 system). The wall
time is within the budget. The CPU time is 2.9 minutes over it, so the
budget is not yet met. The run of commit 4f6c20d, whose benches gave the same
figures, had taken 1258 s and 150.8 CPU-minutes, so two runs of the same work
differ by about 1.5% of CPU time. The run of commit 7ceabd8 had taken 2115 s
and 227.4 CPU-minutes, and the review's run of commit 620e412 3713 s and 380
CPU-minutes.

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
    system                                           3    17.3    17.7    17.0     17.7
    coldstart                                        3     5.3     5.1     4.9      5.3
    model                                            3     4.6     4.6     4.6      4.6
    level_shifter                                   60     3.9     4.1     3.9      0.2
    core_efficiency                                  3     2.9     4.9     2.6      4.9
    efficiency                                       3     2.9     3.3     2.9      3.3
    brownout                                         3     2.5     2.9     2.5      2.9
    detector                                        60     2.1     2.3     2.3      0.2
    surge                                            3     2.0     2.0     1.7      2.0
    sensitivity                                      3     1.3     1.6     1.3      1.6
    core_charge                                      3     1.2     1.5     1.1      1.5
    lv_stress                                        3     1.2     1.2     1.1      1.2
    sequencer_tran                                   3     1.0     1.0     1.0      1.0
    quiescent                                        1     2.8     0.0     0.0      2.8
    pgood_hold                                       3     0.9     0.9     0.9      0.9
    ripple                                           3     0.9     0.8     0.9      0.9
    decision                                         3     0.7     0.7     0.7      0.7
    clamp_ac                                         3     0.1     1.0     0.1      1.0
    logic_flow                                       1     1.2     0.0     0.0      1.2
    clamp_leak                                       3     0.0     1.1     0.0      1.1
    rectifier_stage                                  3     0.2     0.2     0.2      0.2
    ldo_ac                                          27     0.1     0.1     0.1      0.0
    clamp_step                                       3     0.1     0.1     0.1      0.1
    rail                                             3     0.1     0.1     0.0      0.1
    refstart                                         3     0.0     0.0     0.0      0.0
    ldo_enable                                       3     0.0     0.0     0.0      0.0
    logic_bench                                      1     0.0     0.0     0.0      0.0
    logic_reset                                      1     0.0     0.0     0.0      0.0
    detector (fault detector_divider_width)         60     1.4     1.5     1.4      0.1
    core_charge (fault rectifier_switch_width)       3     1.0     2.2     2.2      2.2
    logic_bench (fault sequencer_seventh_edge)       1     0.0     0.0     0.0      0.0
    All runs, core-minutes                               172.2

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

``lv_stress`` no longer lets the store run free for 1.5 us. Its held search
stops once the log of the rectifier's supply over the clamp current is
within 0.05 (a net current of 5% of the supply, about 1.5 mV of ``vstore``),
and the clamped voltage and the lv terminal pairs are read from that last
trial over its final 100 ns. The first trial is held at the corner's
clamped voltage as last found (2.101, 2.126 and 2.142 V at slow, tt and
fast), so each corner met the residual at its first trial. Started 46 mV
low at tt, the search took four trials and gave 2.12631 and 1.10444 V.

The model's transistor reference starts at the corner's steady point as
last found (1.652, 1.528 and 1.565 V) and ends there if the net current is
within 30 nA, with a Newton step along 22 uA/V that lies at most 0.5 mV from
the root. Otherwise a Newton step gives the second trial and secant steps
follow as before. The storage staircase runs at a maximum step of 0.1 us
instead of 50 ns, which moved both detector thresholds by less than 0.01 mV
at tt and slow, and the LDO runs at 100 ns instead of 10 ns, which moved the
release by less than 1 mV and the slew by less than 0.3%.

``clamp_leak`` sweeps in 5 mV steps instead of 1 mV. At slow every point
below about 1.67 V fails Newton, gmin and source stepping and is found by a
transient operating point, about 2 s a point.

The switch-width fault is aimed at a new row of signoff/core.toml,
``core_charge``, the charge current of the drawn core at 1.73 V with the
limit of ``charge_current`` (at least 14.5 uA), here at every corner. Its
bench is the first trial of ``core_efficiency`` alone. With the slip the
current falls from 19.995 to 13.106 uA at tt, so the row catches it in one
held trial of 59 s, where ``core_efficiency`` took three trials and 164 s.
At slow and fast the slip reads 11.125 and 10.145 uA, caught there too. The row holds at 19.995,
16.425 and 16.607 uA (tt, slow, fast) and adds about 1 minute a corner.
``rectifier_stage`` builds its stage in its own deck and does not see the
slip, so it cannot catch it. The detector fault reruns ``detector``, which
the coarser step made cheaper.

The table below gives the time of each changed bench run alone (other work
shared the machine) and its figures before and after, at tt unless stated.
Each figure moved by less than a tenth of its margin, given in the last
column.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
     - Figures, before then after
     - Tenth of the margin
   * - ``lv_stress``
     - 681
     - 76
     - ``vstore_max_v`` 2.12654 and 2.12606 V, ``lv_pair_max_v`` 1.10812 and
       1.10439 V (xmp3 ds in both)
     - 7.3 mV, 54 mV
   * - ``model``
     - 458
     - 237
     - ``vstore_error_pct`` 0.0525 and 0.0586%, ``model_vstore_v`` 1.65076 V
       in both, ``transistor_vstore_v`` 1.65163 and 1.65173 V
     - 0.49 points
   * - ``model``, slow
     - 432
     - 242
     - ``vstore_error_pct`` 0.2556 and 0.2584%, ``model_vstore_v`` 1.52427 V
       in both, ``transistor_vstore_v`` 1.52818 and 1.52822 V
     - 0.47 points
   * - ``clamp_leak``, slow
     - 569
     - 73
     - ``leak_na`` 5.2478 and 5.2422 nA, ``knee_v`` 1.993962 and 1.993880 V
     - 4.5 nA, 0.55 mV
   * - ``clamp_leak``
     - 2
     - 2
     - ``leak_na`` 8.9402 and 8.9405 nA, ``knee_v`` 2.014379 and 2.014313 V
     - 4.1 nA, 2.6 mV

At slow and fast the new ``lv_stress`` took 72 and 69 s, with ``vstore``
at 2.10105 and 2.14206 V and the largest pair at 1.11974 V (xmn1 ds) and
1.09666 V (xmp3 ds). ``model`` at fast took 231 s against 437 s, with
an error of 0.1180 and 0.1205% (``transistor_vstore_v`` 1.56494 and
1.56498 V). ``clamp_leak`` at fast read 25.062 and
25.063 nA and a knee of 2.021456 and 2.021352 V.

Scaled by these standalone ratios, ``lv_stress``, ``model``, ``clamp_leak``
at slow and the switch-width fault held 95.6 core-minutes in the CI run of
commit 7ceabd8 and would hold about 32 with the new ``core_charge`` rows, a
cut of about 64 core-minutes. The fault's runs at slow and fast and the
``lv_stress`` runs there, which were not timed before, are scaled as at tt.
This is an estimate until the next clean-clone run.

A split of the level shifter run into a 6 us run at 20 ns for the two fast
ramps and a 50 us run at 50 ns for the slow ramp saved only 4% (11.75
against 12.18 s at tt), because the step control already takes about 2300
points over the 50 us, and was not kept.

In a second round the held trials of ``surge`` and the run of
``quiescent`` were shortened. ``surge`` holds each of its three levels for
150 ns instead of 300 ns and averages the core's current over the last
50 ns. The two lower
levels settle within 100 ns, and the current at 2.2 V still rises then and
reads 1.1% low (127.75 against 129.13 uA at tt), which moves the peaks by
under 5 mV. ``quiescent`` runs 20 us instead of 30 us and averages over
the 20 clock periods from 10 to 20 us.

``sensitivity`` gave no figure at tt because its held trials fell in two
states of the reference. At most trial voltages the operating point fails
gmin and source stepping, and ngspice's transient fallback leaves the
reference part-way through its start, with the kick on and ``vref`` at 0.2
to 0.7 V. Where Newton converges it finds the started reference, which draws
about 0.5 uA more, so the net current jumped between neighbouring trials
(EUCRAD design failures). The deck now sets the kick capacitor, the unit
gate and ``vref`` of a started reference with ``.ic``, and the operating
point then converges at every corner. With the reference started, the net
current at tt is negative from 0.85 to 1.15 V and crosses zero near
0.836 V. The search starts at the corner's root as now found (0.836 V at tt,
0.952 V at fast, 0.378 V at slow, where the reference does not run) and
ends on its first trial at every corner. The figure at fast moves from
-0.647 to -0.798 V, because its old trial at 1.103 V had the half-started
reference. The row is a stretch row and its limit is not near.

Three levers were tried and not kept. The cold start's staircase at 0.3 us
a level instead of 0.5 us, judged over each level's second half, took 158
instead of 277 s at tt and read the least net current as 12.240 against
12.803 uA there and 10.937 against 11.9 uA at slow, but at fast its top level
(1.736 V) read -68.8 against 7.3 uA. With the top level alone kept at
0.5 us it read -91.4 uA at fast (12.662 uA at tt), so the macro's draw there
follows the time since the start of the staircase (1.5 against 2.5 us), not
the time since the step. ``brownout`` held for 150 ns read its
currents 0.8% and 1.3% low at tt and moved the first rise's peak from
2.1379 to 2.1325 V, within a tenth of the margin at tt (6.2 mV), but at slow
that row stands 9 mV over its limit, where a tenth of the margin is 0.9 mV.
The detector fault was tried against the nominal run alone, which a row
without samples would give: the slip reads 1.8518, 1.8212 and 1.9031 V
(tt, slow, fast) against at most 1.85 V, so it would go uncaught at slow,
and the fault keeps its 60 mismatch runs.

The table below gives the time of each bench changed in this round, run
alone, and its figures before and after.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - After (s)
     - Figures, before then after
     - Tenth of the margin
   * - ``sensitivity``
     - 296
     - 61
     - no figure after five trials, then ``margin_v`` -0.9136 V
       (``vstore`` 0.8364 V) after one
     - stretch
   * - ``sensitivity``, slow
     - 87
     - 64
     - ``margin_v`` -1.37201 V in both, one trial
     - stretch
   * - ``sensitivity``, fast
     - 56
     - 58
     - ``margin_v`` -0.64707 and -0.79795 V, one trial
     - stretch
   * - ``surge``
     - 167
     - 104
     - ``vstore_peak_v`` 2.4716 and 2.4669 V, ``vldo_peak_v`` 1.5032 and
       1.5014 V, ``t_pgood_us`` 40.755 and 40.754
     - 27 mV, 22 mV
   * - ``quiescent``
     - 180
     - 128
     - ``iq_ua`` 3.2363 and 3.2250 uA, ``rail_ua`` 0.0861 and 0.0863 uA,
       ``rect_ua`` 1.5949 uA, ``det`` and ``pgood`` 1 in both
     - 26 nA

At slow and fast the new ``surge`` read peaks of 2.6154 and 2.2988 V on
``vstore`` and 1.5965 and 1.3888 V on ``vldo``, against 2.616, 2.302, 1.597
and 1.390 V before (tenths of the margin 42, 10, 32 and 11 mV), in 104 s at
slow.

Scaled by these standalone ratios, the second round takes about 11
core-minutes from the CI run of commit 7ceabd8, on top of the first round's
64. This is an estimate until the next clean-clone run.

4 Floor
=======

``system`` sets the floor of the wall time. Its 10 us of 900 MHz transient
at a 50 ps step took 17.0 to 17.7 minutes a corner in the CI run of commit
327941e, and 15.6 minutes at tt alone on an idle machine. Its three runs
hold a third of the CPU time.

The shares that remain, in core-minutes over the three corners of the CI
run of commit 7ceabd8, are listed in the table below with the reason that each was not cut
further.

.. list-table::
   :header-rows: 1

   * - Bench
     - Minutes
     - Reason
   * - ``coldstart``
     - 16.4
     - Its staircase at 50 ps is most of the run, and at fast the top level
       draws about 100 uA when it is reached sooner.
   * - ``level_shifter``
     - 12.1
     - 60 mismatch runs, whose step control already takes about 2300
       points over the slow ramp.
   * - ``detector`` and its fault
     - 11.9
     - 60 mismatch runs each. The fault is caught at slow only by its
       samples.
   * - ``brownout``
     - 9.4
     - Its held trials at -10 dBm settle more slowly than at 0 dBm, and its
       peak at slow stands 9 mV over the limit.
   * - ``surge``
     - about 6.9
     - Its three held trials of 150 ns and the macro's 70 us run.
   * - ``sequencer_tran``
     - 3.0
     - 7 us of the kit-cell sequencer at 0.5 ns, not tried.

5 Typical power-up run
======================

``make sim`` from a fresh clone of commit e5f6158 with an empty HOME took
1118 s of wall time (18.6 minutes, with the install of matplotlib into
build/venv) and 1117 CPU-seconds, against 41.5 minutes with the kit-cell
sequencer.
