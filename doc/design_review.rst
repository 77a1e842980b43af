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
       run at tt, slow and fast. ``vldo`` passes 0.9 V 0.23, 0.32 and 0.35 us after ``en`` and peaks at 1.201 V. Met.
   * - R2
     - blocker
     - At fast and 70 C a gate biased through the whole cycle conducts
       backwards for most of the blocking half and about 60% of the charge
       returns.
     - Compensation applied only in the conducting half, gates no further
       than the neighbouring node, narrow fingers.
     - ``rectifier_stage`` (own rows ``stage_reverse_047``,
       ``stage_reverse_062``, at most 15%): run at tt, slow and fast on the static stage that was built (doc/plan_changes.rst). Reverse over forward charge is 0.16% and 1.6% at slow, 3.6% and 14.8% at fast, for 0.47 and 0.62 V. Met, with little margin at fast and 0.62 V.
   * - R3
     - blocker
     - The charge step asked for more current than a rectifier at the
       efficiency floor gives, so the 20 mV charge overran its slot.
     - At least 14.5 uA into ``vstore`` at 1.83 V at slow and fast, with the
       charge step budgeted at 3.2 us.
     - ``efficiency`` prints ``i_rise_ua`` (own row ``charge_current``):
       run at every corner, 21.5 uA (tt), 20.3 uA (slow), 17.9 uA (fast) on the schematic, and 20.2, 18.6 and 16.9 uA with the extracted core. Met.
   * - R4
     - major
     - An L match with a Q-30 coil into 1.5 kohm and 0.4 pF delivers only
       0.76, and a corner shift of the input capacitance detunes it further.
     - Rectifier input at most 1.1 kohm in parallel with 0.25 pF, one set of
       match values tuned at tt for every corner.
     - ``efficiency`` prints ``match_pct`` and ``rectifier_pct``: run at every corner. ``match_pct`` is 76.2, 72.9 and 77.8% and ``rectifier_pct`` 48.7, 46.0 and 41.6% (tt, slow, fast). The input at tt is 1.99 kohm in parallel with 0.18 pF, so the 1.1 kohm of the fix is not met. With the extracted core, ``match_pct`` is 72.2, 67.5 and 75.1% and ``rectifier_pct`` 48.1, 44.0 and 41.5%, and the efficiency 34.7, 29.7 and 31.1%, so the 25% floor holds and the 35% stretch at tt is missed by 0.3 points. ``make sweep`` moves the pad load by 15% either way at tt: 36.7% at 33 fF and 31.3% at 87 fF (doc/sweep.rst, extracted core).
   * - R5
     - major
     - The threshold budget left out the reference's own mismatch, which
       would put the slow corner's extreme sample near 1.86 V.
     - Random part summed at 2.5 sigma within plus or minus 40 mV, with a
       sigma of ``vref`` of at most 5 mV.
     - ``detector`` with 20 samples at three corners prints ``vref_v``:
       run at three corners with 20 samples. The thresholds hold their rows, but the sigma of ``vref`` is 9 to 12 mV against the 5 mV of the fix. With the extracted core the rising threshold spans 1.682 to 1.842 V over the three corners and 20 samples, 8 mV inside the row at fast. After the detector's re-route (doc/failures.rst, note 29) it spans 1.690 to 1.839 V, 11 mV inside the row at fast (``detector``, 20 samples a corner, extracted core). Open for the reference's mismatch.
   * - R6
     - major
     - A comparator kept linear by a switched divider needs about 3.6 us to
       swing its output, not 0.3 us.
     - Hysteresis from positive feedback, so the decision regenerates.
     - ``decision`` (own rows ``decision_rise``, ``decision_fall``) and
       ``system``'s ``decision_us``: run at tt, slow and fast. The decision takes 2.07, 4.72 and 1.55 us rising and 1.89, 4.42 and 1.14 us falling, against 0.3 us. Three changes to the comparator were tried (doc/failures.rst, note 18) and none came below 1.7 us, so the rows stay open and listed. With the extracted core the decision slowed to 5.30 and 4.45 us at tt and 4.03 and 2.80 us at fast, because the comparator's nodes carry 25 to 41 fF of wiring against 1 to 3 fF estimated (doc/failures.rst, note 25). With ``ib_det`` doubled to 60 nA it takes 2.83 and 1.99 us at fast, and at tt and slow ``det`` glitches at a trip of the slow ramp, so the deck gives no value. In the extracted power-up run ``det`` rises 2.55 us after the crossing at tt and 2.11 us at fast, and ``pgood`` is high at 9.25 us. The re-route of the detector's high-impedance nets (note 29, the fourth recorded attempt) removed the glitch and gives 3.26, 8.43 and 2.41 us rising and 3.34, 9.01 and 1.86 us falling (tt, slow, fast, extracted core), and in the power-up run ``det`` rises 2.08, 2.40 and 1.72 us after the crossing (CI run of commit be80f6e). The follower's dead band at ``x`` sets the time, so the rows stay open. In the schematic power-up run at tt (``system``, reltol 1e-3 for the power-up) ``vstore`` passed the measured threshold 2.31 us after the start and ``det`` rose 1.27 us later (``decision_us``).
   * - R7
     - major
     - With ``det`` already high, nothing held ``rst_n`` low while the rail
       rose, so the flip-flops could leave reset in random states.
     - An always-on pull-down of about 20 nA, and release only between 0.7
       and 0.9 V of rail.
     - ``level_shifter`` (own rows ``shifter_hold_*``) and ``system``'s
       ``release_cycles``: ``level_shifter`` run at tt, slow and fast with 20 samples each, each device biased from a reference of its own. Two pull-ups in parallel, an lv PMOS in strong inversion and an hv PMOS in weak inversion, trip against a sink that scales with ``ib_ls``, so the reference current's corner shift cancels the threshold shift (doc/failures.rst, note 19). The release lies in 0.749 to 0.869 V on every ramp, corner and sample, and ``rst_n`` stays below 0.1 V until at least 0.749 V of rail. ``system`` counts 8 edges from release to ``pgood`` at tt, slow and fast, and ``sequencer_tran`` (own row ``sequencer_cycles``) counts 8 on the kit-cell netlist alone at every corner. Both the edge count and the release window are met.
   * - R8
     - major
     - A plain diode stack cannot both leak at most 50 nA at 1.85 V and
       hold 2.2 V at 0 dBm, so ``vstore`` and the lv stages would be
       overstressed.
     - The shunt is driven when a tap of the stack passes ``vref``, which
       puts the knee at 2.05 V plus or minus 3%.
     - ``clamp_leak``, ``clamp_step`` and ``make sweep``: ``clamp_leak`` at every corner draws 8.9, 5.2 and 25.1 nA at 1.85 V (tt, slow, fast), within 50 nA, and the knee lies at 2.014, 1.994 and 2.022 V after the five-pair change (doc/failures.rst, note 23). ``lv_stress`` (own row ``lv_stress_vstore``) holds the macro at 0 dBm with no rail load: ``vstore`` peaks at 2.145, 2.099 and 2.178 V (tt, slow, fast), below 2.2 V. ``make sweep`` (doc/sweep.rst, extracted core) holds 0 dBm at 2.102 V at slow and 2.143 V at fast, with at most 1.126 V across an lv device.
   * - R9
     - major
     - Six flip-flops clocked at 2 MHz draw about 0.36 uA through the LDO,
       which breaks the quiescent budget.
     - The sequencer gates its own clock after ``pgood``.
     - ``quiescent`` prints ``rail_ua``: run at tt. ``rail_ua`` is 0.086 uA with the clock gated after ``pgood``, and ``iq_ua`` is 3.06 uA. Met.
   * - R10
     - major
     - The typical 80 kohm point lies inside the hysteresis band, so a
       steady-state search can settle in either detector state.
     - The efficiency bench takes the state that power-up leads to and the
       quiescent bench sets ``det`` high; both print ``det``.
     - ``efficiency`` and ``quiescent`` print ``det``: ``efficiency`` settles with ``det`` low, the state that power-up leads to, at 1.723, 1.638 and 1.609 V and 37.1, 33.6 and 32.4% (tt, slow, fast). The run in the other state was not made. ``quiescent`` prints ``det`` = 1.
   * - R11
     - minor
     - The LDO's zero-load output pole was computed with too small a slope
       factor and too much current.
     - Numbers corrected, 50 degrees targeted at zero load.
     - ``ldo_ac`` at every corner: run at every corner over the input and load grid. The least margin is 51.8 degrees (fast, 2.2 V, no load). Met.
   * - R12
     - minor
     - Gates taken one node further would put more than 1.65 V across lv
       devices at 2.2 V.
     - Gates reach only the neighbouring node.
     - ``lv_stress`` (own row ``lv_stress_pairs``, at most 1.65 V) runs core, reference, clamp and LDO at 0 dBm with ``vstore`` where the clamp holds it. The largest voltage between two terminals of any rectifier lv MOS is 1.121, 1.144 and 1.102 V (tt, slow, fast), each the drain to source of the first stage's NMOS. Met, so the top stage stays sg13_lv.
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
       run at tt, slow and fast. No step has ``det`` high, ``ref_ok`` stays low through the 0.5 us steps, and the least net charging current is 12.8, 11.9 and 7.3 uA (extracted core). The staircase runs at a relative tolerance of 1e-3 to fit CI, which reads the current low: at 1e-4 the same runs gave 15.9, 15.7 and 9.9 uA. Met.
   * - R14
     - major
     - A high-gain comparator driving the shunt gate puts a second pole below
       the clamp loop's crossover, so ``vstore`` can ring past 2.2 V.
     - The 2.2 nF store is the one dominant pole, with a low-gain comparator
       stage mirrored into the shunt.
     - ``clamp_ac`` (own row ``clamp_phase_margin``) and ``clamp_step`` (own
       row ``clamp_peak``): run at every corner. The least phase margin is 60.7 degrees (fast) from 1 uA to 0.2 mA. The step peaks at 2.158, 2.139 and 2.162 V (tt, slow, fast), below 2.2 V. Met.
   * - R15
     - major
     - A start-up ramp that ends at the slow corner's 1.4 V supply cannot
       show a reference that settles late.
     - ``refstart`` ramps to 2.2 V at every corner, and the reference with
       the LDO is checked at ``vstore`` = 1.40 V.
     - ``refstart`` and ``rail`` (own row ``rail_low_input``): run at every corner. ``vref`` comes within 2% at 1.264, 1.314 and 1.173 V and ends at 0.860, 0.847 and 0.865 V (tt, slow, fast). ``rail`` gives 1.213, 1.192 and 1.221 V. Met.

2 Whole-circuit run time
========================

The reading could not show whether the whole-circuit run fits the CI budget.
It was measured. With the tolerance of the other benches (reltol 1e-4) the
first 0.5 us of the power-up took 208 s at tt, so 10 us take about 70 minutes,
and a run with the bench's 60-minute limit timed out. A larger maximum step
(100 ps) saved little (196 s); reltol 1e-3 took 81 s and read the charging
current about 10% low, which makes the timeline late rather than early. The
power-up part of ``system`` therefore runs at reltol 1e-3, and the whole
bench takes about 29 minutes a corner, above the plan's 20 minutes (clean-clone
CI run of commit 8389d58, extracted core). The three corners run side by side.

In that CI run ``coldstart`` took 24 minutes a corner at reltol 1e-4 and
started 20 minutes in, after the locked rows' runs, so it ended last and the
macro's sign-off took 45 minutes, with the core's sign-off after it. Its
staircase now runs at reltol 1e-3 as well (about 10 minutes at tt), which
reads the least net current 19 to 27% low, on the safe side of its row. The
cold-start and lv-stress rows stand first among the own rows, so their runs
start with the locked ones, and the core's sign-off runs beside the macro's.

3 Review of the changed architecture
====================================

The changes of doc/plan_changes.rst went to one reviewer who had only the
requirements, the plan and that note, and who ran nothing but arithmetic.
The findings are entered as they were shown, with the run that bears on each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Run and status
   * - C1
     - blocker
     - The specification asks for a synchronous doubler whose gate bias
       cancels the threshold. The static bias of 0.6 of the stage voltage is
       0.28 V at 0.47 V a stage, below the lv threshold at fast and 70 C, so
       the threshold is not cancelled.
     - Switch the divider bias onto each gate only in the conducting half,
       driven from ``rf`` without an inverter, or record the departure.
     - Not fixed. The departure stands open in signoff/pending
       (``rectifier_synchronous``). ``efficiency`` meets its row at every
       corner with the static bias (see the results in the README).
   * - C2
     - major
     - A Q-30 coil can match 1.99 kohm in parallel with 0.18 pF to at most
       0.774, below the plan's 0.82 typical and 0.78 floor, so the rectifier
       must reach 32.3% at every corner.
     - Bring the input towards 1.1 kohm, or rebudget and print the input per
       corner.
     - ``efficiency`` prints ``match_pct``: the match takes 76.2, 73.0 and 77.8% (tt, slow, fast), as the finding predicts, and efficiency still meets 25% at every corner. The input was not brought towards 1.1 kohm.
   * - C3
     - major
     - Each stage's bias dividers leak 6.12 Mohm from ``vstore`` to ground,
       0.29 uA at 1.8 V, which would take the quiescent current past 3.5 uA.
     - Scale the dividers by four, or count the rectifier apart.
     - The quiescent row counts the reference, detector, LDO, clamp and
       logic, as the specification states it, and its bench leaves the
       rectifier out, so the row is not affected. The leak is inside every
       efficiency figure. Scaling the dividers was not tried.
   * - C4
     - major
     - Four subthreshold pairs need at least 124 mV of ``vstore`` at 70 C to
       go from 1 uA to 0.2 mA, so a knee above 2.076 V cannot hold 2.2 V.
     - Centre the knee at 1.97 to 1.98 V, which the plus or minus 3% window
       of the knee does not allow, or steepen the transfer.
     - ``clamp_leak`` and ``clamp_step``: the knee is 2.014, 1.974 and 2.036 V and the step peaks at 2.179, 2.132 and 2.207 V (tt, slow, fast). The fast peak misses, as the finding predicts, and the slow knee misses the window's floor. Both listed.
   * - C5
     - major
     - With four internal poles at three times the crossover the loop keeps
       only 16 degrees at 0.2 mA.
     - Every internal pole at least five times the crossover.
     - ``clamp_ac``: the loop measured 64.4 to 70.2 degrees from the knee to 0.2 mA at every corner, so the finding's case did not show in simulation.
   * - C6
     - major
     - The trips are set by subthreshold current ratios, so they move with
       nUT, by up to 18 mV over 0 to 70 C, on top of the 93 mV that the plan
       already spends of the 100 mV window.
     - Give ``vref`` a small matching temperature coefficient, or rebudget.
     - ``detector`` with 20 samples at slow (0 C) and fast (70 C):
       run at slow and fast with 20 samples. The rising threshold spans 1.669 to 1.832 V, inside the row with 19 and 18 mV to spare.

4 Review of the built macro
===========================

A third reading took the landed netlists and benches against the
specification, with short runs of its own on the schematic blocks and the
extracted core. R16 to R24 are its findings. Each row gives the run that now
covers the finding and its status. Unless a row says otherwise, figures come
from the clean-clone CI run of commit 327941e (extracted core, other blocks
schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Run and status
   * - R16
     - blocker
     - With about 150 uA into the 2.2 nF store from 0 V (0 dBm), the start-up
       kick was still on when ``vstore`` passed the clamp knee, because one
       10 nA unit recharged its gate. ``vref`` sat high, so the knee and the
       LDO output moved up with it (``vstore`` 2.57 V at tt, ``vldo`` 1.55 V).
     - The kick ends as soon as the reference is valid, and ``vref`` holds
       against the store's ramp.
     - ``surge`` (own rows ``surge_vstore``, ``surge_vldo``): peak ``vstore``
       2.466, 2.614 and 2.298 V and peak ``vldo`` 1.505, 1.590 and 1.389 V
       (tt, slow, fast). Not met, five attempts recorded (doc/failures.rst,
       notes 35, 37 and 49). The fifth found the causes (the clamp's inputs
       couple the ramp into ``vref``, the kick outlasts the ramp, the clamp's
       capacitor divider is loaded by gates) and met both rows in
       ``signoff sim`` (1.982, 2.155 and 2.027 V, 1.204, 1.218 and 1.179 V),
       but the reference then settled slowly at fast after its kick, so
       ``det`` rose at 1.33 V in ``coldstart`` and ``coldstart_charge``
       failed. It was not taken. Open in signoff/pending.
   * - R17
     - major
     - After a brown-out below the reference core's floor nothing pulled the
       kick's gate down, so the kick could not fire on the re-rise, and
       ``ref_ok``, ``det`` and the shunt stayed off while ``vstore`` climbed.
     - The kick re-arms whenever ``ref_ok`` is low.
     - ``brownout`` (own rows ``brownout_first_up``, ``brownout_depth``,
       ``brownout_ref_ok``, ``brownout_det``, ``brownout_pgood``,
       ``brownout_vldo``, ``brownout_vstore``): the re-rise brings ``ref_ok``, ``det`` and ``pgood`` back at every
       corner with the original kick, with ``vldo`` at 1.219, 1.207 and
       1.219 V, so the failing case did not show in this bench. ``vstore``
       peaks at 2.206 V at slow in the first rise from 0 V, the overshoot
       of R16 (``brownout_vstore`` open in signoff/pending). The re-arm was
       built and taken back (note 35).
   * - R18
     - major
     - Every clamp row runs without mismatch, although the knee is set by
       deliberately unequal pairs. With 20 samples the knee spans 1.976 to
       2.078 V at fast and 1.945 to 2.056 V at slow, and 4 of 20 slow runs of
       ``clamp_leak`` stopped.
     - Larger tap devices and loads, ``vref``'s spread reduced, the knee
       centred, 20 samples on the clamp rows.
     - Not yet fixed. The clamp rows still run without samples. Left for the
       work on the margins over mismatch.
   * - R19
     - major
     - ``vref``'s mismatch (sigma 9 to 11 mV at fast) is the largest part of
       the detector's and the clamp's threshold spread, so the rising
       threshold at fast is about two sigma from 1.85 V.
     - Halve ``vref``'s spread by area, then centre the thresholds.
     - Not yet fixed. ``detector`` with 20 samples still meets its rows
       (rising 1.690 to 1.839 V over the three corners). Left for the work on
       the margins over mismatch.
   * - R20
     - minor
     - On a power-up ramp the clamp's tap follows its capacitor divider, whose
       ratio the pair gates upset, so the knee read 1.868 V on a 1 V/ms ramp.
     - Match the capacitor ratio to the diodes', or hold the tap faster.
     - Not yet fixed. Left for the work on the margins over mismatch.
   * - R21
     - major
     - A clean-clone CI run took 3713 s and 380 CPU-minutes, beyond what a
       2-core machine can land within CI's 120 minutes. The kit-cell
       sequencer cost about 40% of every macro bench.
     - The sequencer's logic runs by co-simulation in the macro benches that
       do not test its transistors, the searches start near their roots,
       the longest runs start first and each step is chosen by a recorded
       comparison (doc/ci_time.rst).
     - The CI run took 1241 s and 152.9 CPU-minutes (2115 s and 227.4 in the
       run of commit 7ceabd8). The wall time is met, and the CPU time is
       2.9 minutes over its 150, so the budget is not yet met. doc/ci_time.rst gives each bench's
       time and the levers left.
   * - R22
     - major
     - The model follows the transistors within 0.1% only at -10 dBm into
       80 kohm, where it is characterised, and departs by more than 5%
       between its characterised powers.
     - Characterise the source over input power and load.
     - Not yet fixed. Left for the work on the model.
   * - R23
     - minor
     - The detector decides 2.1 to 2.4 us after the crossing in the
       power-up, so the slow power-up has ``pgood`` only 0.25 us before
       10 us.
     - A regenerating comparator.
     - Not yet fixed (``decision_rise``, ``decision_fall`` open in
       signoff/pending). In the power-up the slow corner's ``det`` was high from the start (the
       threshold that the deck measured on its idle ramp, 1.759 V, lies
       above the level at which ``det`` rises with RF applied), and
       ``pgood`` rose at 4.25 us. Left for the work on the margins over mismatch.
   * - R24
     - minor
     - While the rail passes about 0.4 V, ``pgood`` shows a 0.3 V pulse
       before the flip-flops' reset takes hold, and after the LDO's boost
       ends ``vldo`` dips and climbs back over about 3 us.
     - ``pgood`` held low from the rail's first volts, and the boost ending
       nearer the final rail.
     - Mended. ``pgood_hold`` (a latch on ``vstore`` set by ``det_b`` and
       cleared by ``rst_n``, with an hv NMOS clamp on the pin) holds
       ``pgood`` low, and a 0.15 pF capacitor on the boost node ends the
       boost only once the input pair is balanced. The ``pgood_hold`` bench
       with the kit-cell sequencer reads 0.40, 0.30 and 0.18 mV on ``pgood``
       before the release (tt, slow, fast), against 158, 121 and 110 mV
       without the hold. In the ``ldo_enable`` deck the rail falls by at most
       6 mV after the boost, where it fell by 55, 36 and 30 mV. ``system``
       reads 0.08, 0.04 and 0.07 mV before the release and 0.49, 0.81 and
       0.28 us from 0.9 to 1.12 V of rail, which took 1.47, 0.81 and 0.94 us
       in the run of commit 7ceabd8.
