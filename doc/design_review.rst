.. ------------------------------------------------------------------------------
.. design_review.rst    Review findings of the plan and their runs
.. ------------------------------------------------------------------------------

=====================
EUCRAD design review
=====================

1 Findings
==========

The plan was read by reviewers who had only the requirements and the plan,
each working concrete cases through it. The findings below were folded into
the plan before design work began. R13 to R15 come from a second reading, and
each of them was checked here with the shortest run that could show it. The
status column gives the run that covers each finding, whether it was made, and
its figure. Every figure is from the schematic, with the bench and corner named.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Run and status
   * - R1
     - blocker
     - Plain Miller compensation slews the rail at about 0.08 V/us, so ``vldo``
       is not up and ``pgood`` is low 10 us after the start.
     - The LDO tail runs at about 2 uA from ``en`` until ``vldo`` passes
       1.0 V, and the Rz and Cc junction is held at a replica of the pass
       device's conduction point while disabled.
     - ``ldo_enable`` (own rows ``ldo_enable_time``, ``ldo_enable_peak``):
       STATUS_R1
   * - R2
     - blocker
     - At fast and 70 C a gate biased through the whole cycle conducts
       backwards for most of the blocking half and about 60% of the charge
       returns.
     - Compensation applied only in the conducting half, gates no further
       than the neighbouring node, narrow fingers.
     - ``rectifier_stage`` (own rows ``stage_reverse_047``,
       ``stage_reverse_062``, at most 15%): STATUS_R2
   * - R3
     - blocker
     - The charge step asked for more current than a rectifier at the
       efficiency floor gives, so the 20 mV charge overran its slot.
     - At least 14.5 uA into ``vstore`` at 1.83 V at slow and fast, with the
       charge step budgeted at 3.2 us.
     - ``efficiency`` prints ``i_rise_ua`` (own row ``charge_current``):
       STATUS_R3
   * - R4
     - major
     - An L match with a Q-30 coil into 1.5 kohm and 0.4 pF delivers only
       0.76, and a corner shift of the input capacitance detunes it further.
     - Rectifier input at most 1.1 kohm in parallel with 0.25 pF, one set of
       match values tuned at tt for every corner.
     - ``efficiency`` prints ``match_pct`` and ``rectifier_pct``: STATUS_R4
   * - R5
     - major
     - The threshold budget left out the reference's own mismatch, which
       would put the slow corner's extreme sample near 1.86 V.
     - Random part summed at 2.5 sigma within plus or minus 40 mV, with a
       sigma of ``vref`` of at most 5 mV.
     - ``detector`` with 20 samples at three corners prints ``vref_v``:
       STATUS_R5
   * - R6
     - major
     - A comparator kept linear by a switched divider needs about 3.6 us to
       swing its output, not 0.3 us.
     - Hysteresis from positive feedback, so the decision regenerates.
     - ``decision`` (own rows ``decision_rise``, ``decision_fall``) and
       ``system``'s ``decision_us``: STATUS_R6
   * - R7
     - major
     - With ``det`` already high, nothing held ``rst_n`` low while the rail
       rose, so the flip-flops could leave reset in random states.
     - An always-on pull-down of about 20 nA, and release only between 0.7
       and 0.9 V of rail.
     - ``level_shifter`` (own rows ``shifter_hold_*``) and ``system``'s
       ``release_cycles``: STATUS_R7
   * - R8
     - major
     - A plain diode stack cannot both leak at most 50 nA at 1.85 V and
       hold 2.2 V at 0 dBm, so ``vstore`` and the lv stages would be
       overstressed.
     - The shunt is driven when a tap of the stack passes ``vref``, which
       puts the knee at 2.05 V plus or minus 3%.
     - ``clamp_leak``, ``clamp_step``; the 0 dBm sweep belongs to the corners
       work: STATUS_R8
   * - R9
     - major
     - Six flip-flops clocked at 2 MHz draw about 0.36 uA through the LDO,
       which breaks the quiescent budget.
     - The sequencer gates its own clock after ``pgood``.
     - ``quiescent`` prints ``rail_ua``: STATUS_R9
   * - R10
     - major
     - The typical 80 kohm point lies inside the hysteresis band, so a
       steady-state search can settle in either detector state.
     - The efficiency bench takes the state that power-up leads to and the
       quiescent bench sets ``det`` high; both print ``det``.
     - ``efficiency`` and ``quiescent`` print ``det``: STATUS_R10
   * - R11
     - minor
     - The LDO's zero-load output pole was computed with too small a slope
       factor and too much current.
     - Numbers corrected, 50 degrees targeted at zero load.
     - ``ldo_ac`` at every corner: STATUS_R11
   * - R12
     - minor
     - Gates taken one node further would put more than 1.65 V across lv
       devices at 2.2 V.
     - Gates reach only the neighbouring node.
     - Largest lv terminal voltage at 0 dBm: STATUS_R12
   * - R13
     - blocker
     - From a cold start with RF applied, a reference that is still low lies
       below both comparator taps, so the shunt turns on and ``det`` rises.
       The shunt then holds ``vstore`` where the reference never settles, and
       no locked row starts from 0 V.
     - The reference gives ``ref_ok`` once its core is up and ``vref`` is
       near its value. While ``ref_ok`` is low, ``det`` stays low and the
       shunt stays off.
     - ``coldstart`` (own rows ``coldstart_det``, ``coldstart_charge``):
       STATUS_R13
   * - R14
     - major
     - A high-gain comparator driving the shunt gate puts a second pole below
       the clamp loop's crossover, so ``vstore`` can ring past 2.2 V.
     - The 2.2 nF store is the one dominant pole, with a low-gain comparator
       stage mirrored into the shunt.
     - ``clamp_ac`` (own row ``clamp_phase_margin``) and ``clamp_step`` (own
       row ``clamp_peak``): STATUS_R14
   * - R15
     - major
     - A start-up ramp that ends at the slow corner's 1.4 V supply cannot
       show a reference that settles late.
     - ``refstart`` ramps to 2.2 V at every corner, and the reference with
       the LDO is checked at ``vstore`` = 1.40 V.
     - ``refstart`` and ``rail`` (own row ``rail_low_input``): STATUS_R15

2 Whole-circuit run time
========================

The reading could not show whether the whole-circuit run fits the CI budget.
STATUS_CPU
