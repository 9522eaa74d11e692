Whole-circuit transient too slow, then too coarse
=================================================

The first ``rot`` run used a 10 ps print step and covered about 19 ns of circuit time a minute, so the 1.79 us
transient would have taken about 95 min against the 12 min budget of the architecture. With a 200 ps print step it
ran in 12 min and reported 1.80 deg rms, but the delay of OUT after the I tap moved by 3 to 7 deg from cycle to
cycle within one code, where the circuit has no noise source.

Cause
-----

ngspice takes the print step as its largest time step, so a 10 ps print step forced about 180 000 steps on
roughly 1700 transistors, most of them in the logic. With a long step the step is left to the truncation-error
control, and at its default tolerance (``trtol`` = 7) OUT's first 1.2 V of rise, which the driver puts across the
tree's 200 ohm in about 60 ps, spans only one or two steps. The crossing is then interpolated across a bend.

Fix
---

Every whole-circuit bench runs with a 100 ps print step and ``trtol`` = 3. Over codes 0 to 5 every code's phase
then lies within 0.3 deg of a run with a 25 ps step (that reference run took 17 min for 750 ns, this one 7 min),
and the spread of a code's four measured cycles fell from up to 4.2 deg to under 1 deg. A whole ``rot`` run at tt
now takes about 15 min of one thread, still above the 12 min budget.
