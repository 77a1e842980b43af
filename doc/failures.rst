.. ------------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

======================
EUCRAD design failures
======================

Each design failure met while building the macro is kept here with its cause
and its fix, newest last.


1. Detector decision too slow
-----------------------------

The first detector used cross-coupled PMOS loads on its input pair for the
hysteresis. It met every threshold row, but decided 9.1 us (tt), 11.1 us (slow)
and 9.3 us (fast) after the tap crossed the threshold at 3 mV/us, against the
0.3 us of the power-up timeline. The load on the off side was fully cut off,
so its node had to fall about 0.4 V from ``vstore`` before the feedback took
over, driven only by the slowly growing pair imbalance into 50 to 100 fF.
Smaller loads brought it only to 5.8 us, and other latch loads reached 1 to
4.7 us while losing the hysteresis. A latch that takes its hysteresis from
internal feedback passes slowly through its fold, so the comparator was
rebuilt as a linear gain chain whose output switches the hysteresis.

2. Detector mismatch runs aborted
---------------------------------

Two of 20 typical mismatch samples of the ``detector`` bench stopped with
"timestep too small" at the rising switch-over with a 1 us maximum step. A
0.2 us maximum step lets all 60 runs complete.

3. Detector hysteresis off centre
---------------------------------

A divider of four identical devices gives exactly one half, so a symmetric
hysteresis would have put the rising threshold near 1.79 V. Unequal
cross-to-diode ratios (2.4 rising, 6.3 falling) place the trips 25 mV above
and 65 mV below ``vref`` at the tap.

4. Whole-circuit transient stopped at clock edges
-------------------------------------------------

With the LDO feeding the kit-cell sequencer and a 2 MHz clock with 5 ns edges,
ngspice stopped with "timestep too small" (blaming node ``det``) at a falling
clock edge between 0.75 and 3.5 us, at every try of ``maxord``, ``trap``,
``rshunt``, ``gmin`` and ``trtol``. With an ideal rail, a stopped clock or 1 ns
edges it ran through. The charge tolerance ``chgtol=1e-16`` (default 1e-14)
lets the rail run complete at tt, slow and fast, so the whole-circuit decks
set it.

5. Level-shifter release with an output buffer
----------------------------------------------

Squaring the latch output with two inverters was tried to make the release
level independent of the ramp rate. It moved the release up, to 0.84, 0.93
and 1.18 V at tt for 0.03, 0.3 and 3 V/us, against 0.82, 0.88 and 1.08 V
without it, so it was not kept.

6. Reference output sensitive to mismatch
-----------------------------------------

The first output stage added a current times a triode NMOS, all gated by
``vref``, to a gate-source drop. Over 20 typical samples ``vref`` spread with
a sigma of 103 mV, because the triode device sat near saturation and the loop
through ``vref`` amplified each error about sixfold. The output became a chain
of gate-source differences of long against short devices, whose ratio sets
``vref``. The sigma is now about 12 mV, still above the 5 mV of the plan.

7. Reference output following the supply
----------------------------------------

The short devices' drains followed ``vstore``, and their drain-induced
threshold shift moved ``vref`` by 43 mV/V. A cascode gated by ``vref`` on each
short drain brought it to about 6 mV/V.

8. Reference stuck at the supply
--------------------------------

``refstart`` at tt ended with ``vref`` at 2.2 V. The core has a zero-current
state with ``vref`` high as well as one with ``vref`` low, because the only
pull-down of ``vref`` is the sinks, which need core current. A single
injector into ``vref`` could not leave the high state. A second injector into
the unit diode starts the core from both.

9. Rectifier dead from a zero start
-----------------------------------

The efficiency search started each trial from ``uic`` with the stage nodes at
0 V. Stage 1's gate drivers then had no supply, the main gates followed the
switching node through their own capacitance, and nothing conducted. Each
trial now starts the stage nodes at their share of the trial voltage.

10. Rectifier gate drive late
-----------------------------

The gate drivers of the first rectifier ran about 90 degrees behind ``rf``,
so the devices conducted in the wrong half cycle and the stage voltages fell
away. Split-bias drivers brought the lag to about 25 degrees. Reverse-biased
wells starved stage 2 until it stopped pumping, so each well was tied to its
own stage node.

11. Rectifier chain unstable
----------------------------

With each stage's gate drive taken from its own voltage, a stage's output
current rose with its own voltage below about 0.6 V. The balanced chain was
then unstable, and within 100 ns one stage collapsed towards 0 V. Held at 1.2
to 1.6 V the rectifier gave about 2 uA. Switching the gates across the stage
voltage at 900 MHz also cost 4 to 5 uA a stage in gate charge.

12. Clamp too soft
------------------

A single pair mirrored into the shunt cannot span 1 uA to 200 uA within the
150 mV between the knee and 2.2 V, because its output is bounded by its tail.
Three cascaded pairs, each multiplying the next tail, steepened it to 74 mV a
decade at low current. The diode-stack divider carries only 0.04 to 0.4 nA, so
its tap pole lay far below the loop's crossover, and a capacitor divider in
the same ratio was placed beside it.

13. Synchronous rectifier forms
-------------------------------

A gate inverter driven from the stage's own switching node lagged it, so
both switches conducted together at each transition and the stage ran
backwards (-4 to -13 uA at every stage voltage). Gates held statically at the
far rail gave 25% at tt, but a stage collapsed below about 1.35 V and slow
had no balanced operating point. The rectifier now biases each gate at 0.6 of
the stage voltage through filtered rhigh dividers, with a replica clamp that
limits the bias at fast (doc/plan_changes.rst, section 1). Without the clamp,
fast gave 3.6 uA into ``vstore`` at 1.73 V. With filter capacitors small
against the switch's gate, the gate followed the switching node in phase and
the drive was lost, so the filters are 0.94 pF.

14. Detector bench read its own dip
-----------------------------------

The detector benches drove a 60 fF storage node through 1 kohm. Charging the
gate load of ``det`` at the flip dipped that node by 10 to 19 mV just as the
threshold was read, and faster comparators then stopped ngspice. The benches
now use the 2.2 nF store behind 10 ohm.

15. Faster detector stopped ngspice
-----------------------------------

The clamped current comparator ran one of 20 typical mismatch samples into
"timestep too small". The charge tolerance ``chgtol=1e-16`` of failure 4 lets
all 60 samples complete. Its decision is 2.07 us at tt and 4.72 us at slow, a
dead zone near the trip of the clamped node still costing most of it.

16. Reset lifted by the sequencer
---------------------------------

With the LDO raising the rail at about 4 V/us, the reset pins of the
sequencer coupled ``rst_n`` up to about 15% of the rail, past 0.1 V at 0.55 V
of rail. A 96 fF MIM capacitor on ``rst_n`` holds it to 6%, at the cost of a
later release at the faster ramps (listed in signoff/pending).

17. Clamp soft at the top
-------------------------

Near 0.2 mA the small device of each pair went into moderate inversion and
the transfer flattened to 133 mV a decade. A fourth pair, 1:32 offsets and
wide, short late pairs brought the 0.2 mA point from 2.245 to 2.161 V at tt,
but fast still peaks at 2.207 V and the knee spreads 62 mV over corners. A
width parameter written as ``w={P}u`` did not give P um in ngspice and turned
the shunt fully on, so the clamp has plain values only.

18. Detector decision still slow
--------------------------------

The clamped comparator holds ``x`` one NMOS gate-source drop below ``o3``.
The follower's source sits near 1 V, and its body effect makes that drop
larger than the gate-source drop of ``xm3``, so ``o3`` rests at ``vstore``
and ``x`` lies about 0.17 V below the trip of ``xm3``. Near the threshold
only the pair's imbalance, growing at about 1 nA/us at 3 mV/us on the tap,
charges ``x`` across that gap. Three changes were tried on copies of the
decision bench run directly in ngspice on the schematic.

A weaker ``xm3`` (0.3u/4u) and a 2u follower lifted ``o3`` off the rail, but
``o3`` still had to fall about 0.5 V to the trip of ``xm4`` with a gain of
about 10 from ``x``. It decided in 2.07 us rising and 2.35 us falling at tt.

Moving the hysteresis from the diode loads to the mirror outputs, so that
the weaker side is scaled up by 3.6 instead of the stronger side down,
raised the signal current at ``x`` about 3.6 fold. It gave 1.78 and 1.77 us
at tt, 4.38 and 4.19 us at slow and 1.32 and 1.08 us at fast, and drew
201 nA at 1.8 V, above the detector's share.

Both changes together gave 1.75 and 2.03 us at tt. None was kept. The two
followers leave a dead band of about 1.2 V at ``o3``, shared by the rising
and falling trips, which a node driven by a few nA must cross. A follower in
its own isolated p-well, or separate set and reset comparators joined in a
latch, would narrow the swing; neither has been simulated.

19. Reset release spread over ramp and corner
---------------------------------------------

The first level shifter released ``rst_n`` through a 0.5/12 um PMOS against
the 20 nA hold-down and a 96 fF capacitor. Its slow edge let each flip-flop
take its own point as the release, and at 3 V/us it released at 1.12 to
1.20 V of rail (0.842 V at tt on the 0.03 V/us ramp). Two inverters now
square the latch node and drive ``rst_n``, so the capacitor went, and a
second hold-down of 1 uA, cut by the inverters at release, gives the latch a
fast snap. At tt it releases at 0.753, 0.786 and 0.846 V on the three ramps
(level_shifter bench, schematic). The release still follows the hv PMOS
threshold, so slow gives 0.837, 0.871 and 0.933 V and fast 0.648, 0.679 and
0.738 V against the 0.7 to 0.9 V window. The 90 mV from the slow to the fast
ramp is the latch current's rise above its hold-down, which grows no faster
with larger devices, because their capacitance grows with them.

A third attempt fed each bench device from a reference of its own in place
of the ideal 20 nA source, so the release follows the reference current,
which is 10.5, 17.9 and 27.5 nA at slow, tt and fast. A resistor in the
pull-up's source, as first planned, would have cut its transconductance
about sixfold and widened the ramp lag, so it was not built. The pull-up is
now two devices in parallel against a sink that scales with ``ib_ls``. An lv
PMOS in strong inversion over-corrects the current's corner shift and an hv
PMOS in weak inversion under-corrects it, so together they release at 0.784,
0.774 and 0.771 V at tt, slow and fast on the 0.03 V/us ramp. The mirror
diode and the always-on hold-down became stacks of twenty 1/1 um units, so
the sink is nine such units and the latch node fell from about 145 fF to
about 25 fF. Most of the remaining lag came from the sinks kicking the
shared ``ib_ls`` line, which only 20 nA restores. An accumulation-mode hv
PMOS of about 0.64 pF now holds that line, because a MIM capacitor there
stopped one mismatch run with "timestep too small". Over 20 samples the
release lies in 0.742 to 0.867 V on every ramp at tt, slow and fast
(level_shifter bench, schematic), so the three shifter_hold rows are met.

20. Switching nodes loaded by the first core layout
---------------------------------------------------

The first cut of the core layout put 58, 57 and 56 fF of wiring on ``s1`` to
``s3`` and 28 fF on ``rf``, against 4 and 15 fF estimated. With the RF pad
load, the core's efficiency fell to 15.6% at tt (``core_efficiency``,
extracted), below the 25% row. Each switch's drain dropped in Metal2 past 23
unused detector tracks to a track at the bottom of a shared channel, beside
its source's drops, and the s trunk climbed 115 um to a coupling capacitor
above the resistors. The rectifier now has its own device channel with the s
tracks nearest the devices and one track a kind for the stage-local nets. Each
coupling capacitor sits above its switches, and rf joins the top plates on
TopMetal1. The switching nodes carry 24.5 to 25.6 fF and rf 20.9 fF, and
``core_efficiency`` is 34.7% (tt), 29.8% (slow) and 31.1% (fast) on the
extracted core.

21. RF pad load lost from the extracted core
--------------------------------------------

The LVS schematic is built by removing every cparasitic line, which also
removed the 60 fF RF pad load. That is no wire load, and the core layout holds
no pad. Runs on the extraction then read high: 36.8% against 33.2% at tt for
the same layout (``core_efficiency``, extracted). The core's efficiency bench
adds the pad load at rf, and the top level must add it as well once it
simulates the extracted core.

22. Layout rules met by the first core layout
---------------------------------------------

The kit's DRC deck taught the following. The 1 um ntap1 PCell brought an
nBuLay that NBL.a refused, so n-taps are drawn as Activ, Cont and Metal1 in
NWell. A Metal4 trunk serving one channel was under the minimum area (M4.d)
and now runs 0.3 um past its end tracks. The isolated well's tie ring had
contacts on one side only (LU.d), and the PCell's full contact ring is used
now. A top-plate tab missed the TopMetal1 of the 25 um MIM, which is inset by
0.53 um (TM1.b), so tabs start 1.5 um inside the plate. An n-tap in
ThickGateOx needs 0.62 um of NWell around it (NW.e1). Input-pair units more
than 20 um from a p-tap broke LU.b, and every unit now has its own tap, which
also keeps their wiring identical. For LVS the rhigh PCell's ``l`` is per
stripe, so the stripe is (L - 1.18)/2 for two stripes and (L - 8.26)/8 for
eight, rounded to the 10 nm grid.

23. Clamp knee spread and peak at fast
--------------------------------------

The knee moved 45 mV from ss to ff at 27 C, mostly because ``vref`` moves
14 mV there, and the fast step peak reached 2.207 V. In a first attempt the
first two pairs paired a short device with a long one, so that the side that
raises the output gains at ff. The knee spread fell from 62 to 23 mV, but the
knees dropped to 1.939, 1.959 and 1.962 V (clamp_leak deck in a scratch run,
schematic). In a second attempt a fifth pair was added. It steepened 1 uA to
0.2 mA to 118 and 130 mV at tt and fast (from 147 and 160). At slow, the
simulator's default gmin of about 1 pS per gate loaded the 13 pA divider,
which put the tap at 0.36 of ``vstore`` and the knee at 2.14 V. The clamp
benches now set gmin to 1e-15. In the third attempt the fifth pair also got a
long ``vref`` device, and offsets and tails were adjusted to raise the knee.
The knee is 1.994, 2.014 and 2.022 V and the step peak 2.139, 2.158 and
2.162 V (slow, tt, fast, clamp_leak and clamp_step, schematic), so both rows
are met, with 5.5 mV of knee margin at slow. With gmin at 1e-15 the slow DC
sweep falls back to a transient operating point at every step and takes
11 minutes.

24. Five-pair clamp took the slow power-up to 0 V
-------------------------------------------------

A five-pair clamp (commit b24dcac) met its knee and step peak at every corner
on its own benches: knee 1.994, 2.014 and 2.022 V, peak 2.139, 2.158 and
2.162 V (slow, tt, fast, clamp_leak and clamp_step, schematic). Short
devices paired with long ones cancelled most of the process shift of
``vref``, and the fifth pair steepened the transfer. In the CI run of that
commit the power-up's operating point at slow no longer converged by gmin
stepping. ngspice fell back to a transient operating point, which does not
hold the ``.ic`` on ``vstore``, so the power-up started at 0 V, ``det`` never
rose, and startup_ldo, startup_pgood and release_cycles at slow gave no value
(SIGNOFF FAIL). The change was taken back, and the clamp rows stay open with
the four-pair figures. The power-up deck now holds ``vstore`` at its start with a switch that
opens after 10 ps, but the transient operating point then left the reference
in its start-up kick, with ``vref`` at 0.976 V against 0.845 V settled, and
``det`` still never rose. The power-up part of the deck now sets a 1 Tohm
shunt on every node (ngspice's rshunt), with which gmin stepping converges at
slow. It moves ``vref`` by 0.3 mV at tt. With the five-pair clamp back, the
power-up reaches 1.216, 1.194 and 1.220 V with 8 clock edges at tt, slow and
fast (system, schematic).

25. Detector slowed and glitching on the extracted core
-------------------------------------------------------

On the extracted core the detector decides in 5.30 us rising and 4.45 us
falling at tt, and 4.03 and 2.80 us at fast, against 2.07, 1.89, 1.56 and
1.15 us on the schematic (decision bench). At slow, ``det`` glitches for
about 0.7 us at both trips of the 0.1 V/ms ramp, so the deck takes the
glitch for the timed edge and gives no figure. After the rising trip,
``above`` stays near 0.8 V at the NAND's threshold, ``det_b`` rises back to
0.85 V and ``det`` dips to 0.66 V before ``above`` finally rises. The
schematic estimated 1 to 3 fF on the comparator's high-impedance nodes, and
the extraction gives far more.

The table below lists the extracted and estimated loads.

========== ========= =========
Net        Extracted Estimated
========== ========= =========
above      32 fF     2 fF
o3         35 fF     3 fF
x          26 fF     3 fF
nsink      25 fF     1 fF
drain_tap  41 fF     2 fF
drain_ref  33 fF     2 fF
========== ========= =========

This includes 12.7 fF from ``o3`` to ``above``, 10.1 fF from ``x`` to
``nsink``, 18.7 fF from ``det`` to ``det_b`` and 13.3 fF from ``det`` to
``ref_ok``. Most of it comes from the full-height trunks of the detector's
channels, which run side by side. The threshold, hysteresis and ripple rows
still hold. In the power-up run the slower decision put ``det`` at 6.38 us
at tt and 6.27 us at fast, so ``pgood`` was still low at 10 us (system,
extracted core). The reference's ``ib_det`` output was doubled to 60 nA,
which doubles every current of the comparator for 0.18 uA more quiescent
current (3.24 uA at tt). ``det`` now rises at 5.20 and 5.39 us and
``pgood`` at 9.25 and 9.25 us (tt and fast, system, extracted core), and
the detector rows still hold over 20 samples. The local re-route of the
high-impedance nodes, with a ``gnd`` or ``vstore`` track between neighbours
and away from ``det``, ``det_b`` and ``ref_ok``, and a regenerative output
stage are still to be made, so the decision rows stay open. With the doubled bias the decision bench gives 2.83 us rising and 1.99 us falling at fast, and at tt, as at slow, ``det`` now glitches at a trip of the slow ramp, so it gives no value there.

26. Model counted the rectifier's idle current twice
----------------------------------------------------

The first model took the storage domain's current from a run with the RF
input idle, and the source from runs with RF on. The idle rectifier draws
0.8 uA at 1.55 V (tt), which is already part of its net output with RF on.
The model's consumption was therefore about 1.1 uA too high, and its
``vstore`` 3.4 % below the extracted transistors (1.612 V against 1.669 V at
tt). The model bench now runs the idle core alone on the same voltage steps
and subtracts its current, and the model uses it only as the floor of the
source current when there is no RF. The error fell to 0.5 % at tt.

27. Two benches stopped in the clean-clone CI run
-------------------------------------------------

The CI run of commit 36b2da3 ended SIGNOFF FAIL on two runs that gave no
value, with every other row met or listed. The model bench's transistor
reference at slow failed gmin and source stepping after ``ib_det`` was
doubled, and the bench refuses ngspice's transient fallback. Its deck now
sets a 100 Gohm shunt on every node, with which gmin stepping converges. Its
storage-domain deck then stopped with "timestep too small" at an
isolated-well diode when the detector tripped at slow, and its largest step
is now 50 ns instead of 0.2 us. One
of the 60 level-shifter runs (slow, sample 9) stopped with "timestep too
small" at ``det``, which the bench drove through 10 kohm with only gates on
it. ``det`` and ``det_b`` now carry their 15 fF wire loads, as in the macro,
and the sample releases at 0.763, 0.788 and 0.869 V.

28. Model clamp knee read on a fast ramp
----------------------------------------

The model bench read the clamp's knee at 1.868 V at tt, against 2.014 V in
``clamp_leak``, from a 1 V/ms ramp of ``vstore``. The clamp's divider carries
tens of pA (about 10 pA at slow), so on a ramp its tap follows the divider's
own capacitances and not its currents, and the clamp snapped on 146 mV early.
A DC sweep needed ngspice's transient fallback at slow, which the model bench
refuses, and a ramp of 0.01 V/ms still read 1.951 V at slow against 1.994 V.
The characterisation now ramps at 0.001 V/ms through the knee (1.991 V at
slow in a run of that ramp alone). The same lag means the clamp conducts
below its static knee while ``vstore`` rises fast. The transistor benches
(``system``, ``lv_stress``, ``clamp_step``) include it, and the model does not.
The model bench's knee is now 2.014, 1.991 and 2.021 V (tt, slow, fast),
against 2.014, 1.994 and 2.021 V in ``clamp_leak`` (model bench runs with
this deck, extracted core; model_agreement unchanged at 0.09, 0.26 and
0.13 %).

29. Detector decision after the local re-route
----------------------------------------------

The detector's high-impedance nets were spaced from each other and from
``det``, ``det_b`` and ``ref_ok`` by empty channel slots, and the comparator
devices were moved to the start of their rows beside the trunks. The table
below lists the extracted loads before and after.

========== ========= =========
Net        Before    After
========== ========= =========
above      32 fF     25 fF
o3         35 fF     26 fF
x          26 fF     15 fF
nsink      25 fF     14 fF
drain_tap  41 fF     42 fF
drain_ref  33 fF     33 fF
========== ========= =========

Grounded tracks in the empty slots were tried first. They raised ``o3`` to
51 fF and ``x`` to 37 fF and slowed the decision to 4.20 and 4.78 us at tt.
With the empty slots, ``det`` no longer glitches at a slow trip, and the
decision bench gives 3.26 and 3.34 us at tt, 8.43 and 9.01 us at slow and
2.41 and 1.86 us at fast (rising and falling, extracted core). The
threshold, hysteresis and ripple rows still hold at every corner, and the
quiescent and typical power-up rows at tt.

A 38 fF MIM capacitor from ``det`` to ``above`` was tried as a regenerative
stage. It removed the glitch on the earlier layout. On the re-routed core it
added 0.6 us to the falling decision at tt, because ``above`` must slew to
the NAND's threshold on the current of ``xmsink4`` before ``det`` moves, so
it was removed. With its top plate on ``above``, the kit's 55 milliohm series
resistor on the MIM's top pin stopped the operating point of the quiescent
bench.

The decision is set before the output moves. After the rising threshold,
``x`` rises about 80 mV from its clamped rest to the trip of ``xm3`` in
2.0 us. It then rises another 70 mV while ``o3`` falls 0.54 V to the trip of
``xm4`` in 1.0 us, and the output follows within 0.3 us. About 3 fC on
``x`` arrives in 3 us, so the net current grows at about 0.7 nA/us, and a
0.3 us decision would need that growth about 100 times faster. With the
wiring of the six comparator nodes removed, the decision is still 1.61 and
2.47 us at tt. The rows need a comparator without the follower's dead band
at ``x``, such as set and reset comparators into a latch. That is not yet
built, so the decision rows stay open.

30. Sequencer flow broken by the parallel sign-off
--------------------------------------------------

With the two sign-off runs started side by side by ``make -j2`` in ``make
check``, the flow bench's ORFS run inherited the parent's job server through
MAKEFLAGS, ran its floorplan steps out of order and stopped on a missing
``2_1_floorplan.sdc`` (clean-clone CI run of commit be80f6e). logic/flow/run.sh
now starts ORFS without MAKEFLAGS, MFLAGS and MAKELEVEL. ``make -j2
--output-sync=target logic-flow logic-reset`` then gave slack +0.41 ns (slow)
and +0.14 ns (fast) again. The whole CI was not rerun after this fix.

31. Co-simulated sequencer gone after a reset
---------------------------------------------

The sequencer's gate netlist runs in Icarus through ngspice's d_cosim in the
macro benches that do not test its transistors. A second ``tran`` after
``reset`` printed "This VVP simulation has already run and can not be
reused", the bridges lost their ports, and ``pgood`` never rose. Icarus's
engine starts once per ngspice process. benches/sequencer_cosim.sp therefore
places the logic only where the deck's ``seq_cosim`` is 1, which each deck
sets for the one run that needs the logic. The XSPICE bridges also made
ngspice cut the transient tolerance ``trtol`` to 1 for the whole circuit, so
every such deck sets ``xtrtol=7`` to keep the analog step control as before.

32. Level shifter bench at a coarser step
-----------------------------------------

A maximum step of 100 ns instead of 20 ns took the level shifter bench from
13.4 to 8.3 s a run and left the typical nominal run within 0.1 mV, but it
moved the release on the 0.3 V/us ramp of fast sample 2 from 0.772 to
0.743 V, because one step spans 30 mV of that ramp. The bench stays at 20 ns.

33. Detector bench at a 1 us step
---------------------------------

A maximum step of 1 us cut the detector bench from 10 to 4 s a run with the
thresholds within 0.03 mV, but typical sample 19 stopped with 'timestep too
small' in an isolated p-well junction at the rising trip. At 0.5 us every
sample at tt, slow and fast converged, and the 20 typical samples moved by at
most 0.035 mV.

34. Sensitivity search without a figure
---------------------------------------

The first shortened sensitivity search stopped only on a residual of net
current. At tt the net current steps by about 0.4 uA between 1.1497 and
1.1500 V, so no trial met the residual, all five trials ran and the bench
printed no margin. The search now also stops once a sign change is held
within 10 mV, which is ample against the 0.6 V between the figure and its
limit. The earlier four-trial search had never met its residual there either
and printed a secant guess across the step.

35. Start-up kick ended on the valid flag
----------------------------------------

The kick was changed to end as soon as ``ok_raw`` reports the reference
valid and to re-arm while it reports it invalid. Ended on ``ok_raw`` alone,
it left the core in a low-current state with ``vref`` at 0.3 to 0.5 V, which
``ok_raw`` still read as valid, because it compares ``vref`` with a unit
current taken from the same core. A third injector that pulled ``pg`` down
during the kick cured that, and ``refstart``, ``rail``, ``coldstart``,
``quiescent`` and ``detector`` kept their rows at every corner. But the
inverter from ``ok_raw`` to the kick's gate closes a loop without
hysteresis, which has a second steady state with the kick partly on. In the
clean-clone CI run of commit 419ebf4 the held trials of ``efficiency`` and
``core_efficiency`` at slow settled there at 1.438 V, drew about 2 uA more,
and read 20.9% against 28.2% before. The change was taken back, so the kick
is again ended by one unit current recharging its gate and does not re-arm.
A kick that ends on the valid flag needs hysteresis in that loop, so that
only the state with the kick off is steady once the core runs.

36. Power-up at a 100 ps step
-----------------------------

The power-up part of ``system`` at a maximum step of 100 ps instead of 50 ps
took 13.9 instead of 15.6 minutes at tt, but read the charging current low
enough that ``det`` rose at 7.01 instead of 4.74 us and ``pgood`` was still
low at 10 us. The step stays at 50 ps, about 22 points an RF period.

37. Strong cold start overshoots
--------------------------------

The ``surge`` bench feeds the macro from 0 V with the current that the
extracted core gives at 0 dBm (about 140 uA). With the reference's original
kick, ``vstore`` peaks at 2.471, 2.616 and 2.302 V and ``vldo`` at 1.503,
1.597 and 1.390 V (tt, slow, fast). The attempts, all on the reference and
at tt:

1. Kick ended on ``ok_raw`` with ``pg`` pulled down during the kick (note
   35): 2.381 V and 1.621 V at tt, 2.500 and 1.718 V at slow, 2.268 and
   1.484 V at fast. The pull inflates the current that ``ok_raw`` compares
   with ``vref``, so the kick ends with ``vref`` near 1.1 V.
2. Kick ended by one unit current as before, with a re-arm device added:
   2.32 V and 1.55 V.
3. Form 1 with the valid flag's sense device four times wider and its load
   twice as long: the kick ends at 20 us with ``vref`` at 0.74 V, yet
   ``vref`` climbs to 0.99 V while ``vstore`` ramps at about 60 mV/us and
   falls to 0.89 V once the ramp stops (2.362 V, 1.556 V). The LDO adds
   about 0.17 V of overshoot when ``det`` enables it.
4. A 0.25 to 1 pF capacitor from ``pg`` to ``vstore``: at 1 pF the core
   locked in a low state (``vref`` 0.51 to 0.60 V) that the flag read as
   valid, and at 0.25 and 0.5 pF the peaks stayed at 2.385 and 2.405 V.

Most of the overshoot follows the store's ramp. ``pg`` lags ``vstore`` by
what the 10 nA core can charge, and every mirror carries the difference. The
fix still to build holds ``vref`` against the ramp and limits the LDO's
overshoot at enable. The rows stay open, and so does the brown-out's peak at
slow (2.209 V), which comes in its first rise at three times the -10 dBm
current. The re-rise after the brown-out brings ``ref_ok``, ``det`` and
``pgood`` back at every corner with the original kick.

The same benches first stopped at slow and fast with 'timestep too small' in
an idle rectifier stage's isolated p-well. A 1 Tohm node shunt cleared it in
``surge``, and 100 Newton iterations a step (``itl4``) in ``brownout``. With
the original kick, the held trial at 1.0 V failed its operating point at
slow, so the lowest held trial is at 1.2 V.

38. Sensitivity search without a figure in CI
---------------------------------------------

In the clean-clone CI run of commit 7ceabd8 the sensitivity search at tt ran
its five trials without a figure. The net current read -0.27 uA at 1.150
and 1.143 V, +0.49 uA at 0.808 V, +0.32 uA at 1.024 V and -0.24 uA at
1.108 V, so it changes sign more than once between 1.02 and 1.15 V, and
the held trials there do not all settle in the same state. The row is a
stretch row and gates nothing. The cause is not yet found.

39. Planted faults' layouts built at once
-----------------------------------------

In the clean-clone CI run of commit 419ebf4 the switch-width fault of
signoff/core.toml and the detector fault of signoff/eucrad.toml rebuilt the
core's layout at the same time. The kit's PCell library writes and removes
fixed files in /tmp while it loads, and one build stopped on a missing
/tmp/ptap1_code_pre.py, which signoff rightly counted as no catch. The
layout build now takes a lock (flock), so layouts are built one at a time.

40. Rail dip after the LDO's boost
----------------------------------

While the rail rises, the first stage's slewing current flows through the
300 kohm zero resistor. The boost cut the tail at once, so the pass gate
jumped by that current times Rz (0.3 to 0.4 V), the pass device shut and
``vldo`` fell by 55, 36 and 30 mV (tt, slow, fast), then took about 3 us to
reach 1.2 V. A 0.15 pF capacitor on the boost node now slows its fall, so
the boost ends 2 to 5 us after the trip with the pair balanced, and the dip
is at most 6 mV. At 0.1 pF up to 9 mV of dip remained, and at 0.29 pF the
boost stayed on for up to 7.8 us at slow.

41. Power-good pulse while the rail rises
-----------------------------------------

The kit's flip-flops cannot take their reset below about 0.5 V of rail, so
their output floated to 0.11 to 0.16 V in the ``pgood_hold`` bench and to
0.31 V in the power-up with the kit cells. ``pgood_hold``, a latch on
``vstore`` set by ``det_b`` and cleared by ``rst_n``, now clamps the pin
below 1 mV until the release (doc/plan_changes.rst, section 5).

42. Power-good hold bench stopped at the detector's edges
---------------------------------------------------------

The ``pgood_hold`` bench stopped with 'timestep too small' at ``det`` on
clock edges at tt and slow, with and without the hold. The cause is not
found. 100 fF on ``det`` and ``det_b``, ``abstol=1e-13``, ``vntol=1e-7`` and
a 1 Tohm node shunt together let every corner through, and none of them did
alone.

43. Clamp leakage sweep at slow
-------------------------------

At slow the 268 points of the 1 mV sweep from 1.40 to about 1.67 V each
failed Newton, both gmin steppings and source stepping, and a transient
operating point found each in about 2 s, which was most of the 569 s run.
``itl2 = 1000`` did not help, and with gmin and source stepping off the
transient operating point itself stopped. The cause is not found (the 10 pA
divider under ``gmin = 1e-15`` is a suspect). The sweep now steps by 5 mV,
which moved the knee by 0.08 mV and took the run to 73 s.

44. Clamped-voltage search without its free run
-----------------------------------------------

``lv_stress`` now reads its figures from the last held trial once the log
ratio of supply to clamp current is within 0.05. With a residual of 0.04 the
tt search ran five trials, because the Illinois halving after the third
trial sent the fourth to a ratio of 0.0465. The residual is 0.05 (about
1.5 mV of ``vstore``), and the first trial is held at the corner's last
clamped voltage.

45. Sensitivity trials in two reference states
----------------------------------------------

This is the cause of note 38. At most trial voltages the held trial's
operating point failed gmin and source stepping, and the transient operating
point that followed left the reference half started, with the kick on,
``kick_g`` at 0.05 to 0.1 V and ``vref`` at 0.2 to 0.7 V. Where Newton did
converge (1.05 and 1.15 V at tt) it found the started reference, which draws
about 0.5 uA more. The trials now set the started state by ``.ic``, and the
search ends on its first trial at every corner. With the reference running,
the net current at -18 dBm is negative from 0.85 to 1.15 V at tt, so the
store stops near 0.84 V and the stretch row is missed by about 0.9 V.

46. Shorter cold-start levels
-----------------------------

``coldstart`` with 0.3 us levels instead of 0.5 us took 158 instead of 277 s
at tt and kept its figures within a tenth of the margin at tt and slow. At
fast the top level (1.736 V) read -68.8 instead of +7.3 uA. The draw at that
level depends on how soon after the start it is reached (about 100 uA at
1.5 us, +7.3 uA net at 2.5 us), so the levels stay at 0.5 us.

47. Brown-out trials at 150 ns
------------------------------

The held trials of ``brownout`` at 150 ns instead of 300 ns read the core's
current 0.8 and 1.3% low at -10 dBm and moved the peak at tt by 5.4 mV, more
than a tenth of the slow corner's margin. They stay at 300 ns. The held
trials of ``surge`` at 0 dBm settle faster and now run 150 ns.

48. Detector fault on a nominal run
-----------------------------------

The divider-width fault of the detector moves the rising threshold to
1.8518, 1.8212 and 1.9031 V (tt, slow, fast) on a run without mismatch,
against at most 1.85 V, so a nominal run would not catch it at slow. The
fault keeps its 20 samples a corner.

49. Reference held against the store's ramp
-------------------------------------------

A fifth attempt on R16 found three causes of the strong cold start's
overshoot, each measured at tt in ``surge``'s conditions:

1. The clamp's vref-side input devices have their drains on ``vstore``.
   About 97 fF of gate-drain capacitance pushed 6.2 nA into ``vref`` at
   64 mV/us, two thirds of a unit, and lifted it by 56 mV over a 12.5 us
   ramp (11 mV without the clamp).
2. The kick's gate was still at 0.2 V at 34 us, because ``pg`` carries some
   23 long gates and the core's current came late.
3. The clamp's tap sat at 0.404 of ``vstore`` on the ramp instead of 3/7,
   because about 60 fF of gates load the capacitor divider, so the clamp woke
   at 2.227 V even with ``vref`` forced to 0.86 V.

The reference was given a kick ended by a Schmitt trigger once one unit
charges a node without capacitor, a re-arm while the flag reads invalid
(acting only with the kick off, since during the kick it latched the kick on
and the core ran to 92 nA), a 121 fF capacitor with a mirror that takes the
ramp's displacement current out of ``vref``, and the valid flag held low for
about 10 us after the kick. The clamp's capacitor divider was made 10 to 12
units, three times the capacitance, at a ramp ratio of 0.445. With these
``surge`` read 1.982, 2.155 and 2.027 V on ``vstore`` and 1.204, 1.218 and
1.179 V on ``vldo`` (tt, slow, fast, ``signoff sim``, extracted core), so
both rows were met, and ``refstart``, ``brownout`` at slow, ``detector`` at
slow with 20 samples, ``quiescent`` and ``efficiency`` at slow kept their
rows. The change was not taken, for two findings:

- In ``coldstart`` at fast the kick ends with ``vref`` at 0.54 V and the
  core short of its unit. ``vref`` takes about 140 us to settle, so ``det``
  rises at 1.33 V on the threshold ramp and the least net current of the
  staircase is -35.5 uA, which fails ``coldstart_charge``. A 54 fF capacitor
  on the kick's end node cured it but raised ``surge`` at slow to 2.325 V.
  Before the flag was held after the kick, ``det`` had also pulsed at
  1.156 V at slow, when the detector's bias stepped up after the kick.
- With the Schmitt trigger in the reference, the held operating points of
  ``lv_stress`` at slow failed gmin and source stepping, and the transient
  operating point left the reference half started (``vref`` 0.99 V, clamp
  current 0.96 instead of 130 uA), so that search ended without a figure. An
  ``.ic`` of the started kick state restored 129.95 uA. Every held-trial
  bench would need it.

The kick therefore needs an end that waits until ``vref`` has settled without
lengthening the kick during a surge. The rows ``surge_vstore`` and
``surge_vldo`` stay open.

50. Held trials at slow with the kick still on
----------------------------------------------

In the clean-clone CI run of commit 4f6c20d, ``core_efficiency`` read 29.46%
at slow, against 28.17% in the run of commit 7ceabd8, and ``efficiency``
read 28.18%. The charge current at 1.73 V of the held trial was 18.49 uA,
against 16.43 uA before. Rerun on the same deck, the trial's operating point
converged with the LDO's new 0.15 pF boost capacitor (note 40) and reached
the started reference (``vref`` 0.877 V, ``pg`` 0.78 V below ``vstore``).
Without that capacitor it failed gmin and source stepping, and the transient
operating point left the kick on (``kick_g`` at 0.16 V, ``pg`` 0.21 V below
``vstore``, ``vref`` 0.955 V), drawing about 2 uA more. The two trials of
``efficiency`` at slow still fall back that way in the macro's
configuration. The slow efficiency figures of the earlier runs therefore
come from a half-started reference and are low by about 1.3 points. The held
trials of ``efficiency``, ``core_efficiency``, ``core_charge``, ``lv_stress``,
``surge`` and ``brownout`` need the started state set by ``.ic``, as
``sensitivity`` has (note 45). That is not yet done.
