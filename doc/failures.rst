.. ------------------------------------------------------------------------------
.. failures.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

=====================
EUCRAD design failures
=====================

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
Smaller loads brought it only to 5.8 us. The comparator was redrawn (see the
next note).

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
