Output stalls after a code change at ss_cold
============================================

``fmax`` now steps the code after RDY at 300 MHz (0 to 4, 4 to 12 and back, 4 to 20 and back, 4 to 3 and back)
and counts the I-tap cycles lost at each change. On the schematic with the split dump, the row
``code_change_cycles_lost`` was met at tt and missed at ss_cold with the first cut's limiter.

What was seen
-------------

At ss_cold the change from 12 to 4 (90 deg earlier) loses one cycle. OUT rises 12.0 ns after PH changes, stays
high for 3.8 ns where its pulses are 1.3 ns wide, and rises next at 18.0 ns, 1.8 periods later where the step
alone would put the next rise 0.75 periods later. Every other change loses none. The sums' common mode moves by at
most 2.8 mV at a change (about 120 mV in the first cut), so the split dump has removed that cause.

The phase after a change also settles slowly at ss_cold. After the changes from 4 to 12 and from 4 to 20 it was
still moving at the end of the 150 ns hold (by 0.5 and 0.8 deg between the hold's last two quarters), and after
4 to 20 it rose by 2 deg between 66 and 150 ns. At tt every change settles within 1 deg in 15 to 47 ns, except
that single edges scattered by the transient's step control stretch the figure of the change from 20 to 4 to
105 ns.

An earlier array schematic of the same day, run with longer holds, lost 3 or 4 cycles after the 90 and 180 deg
changes and 1 after the one-step change from 4 to 3 (a runt pulse), so the count is sensitive to the load that the
sums put on the limiter.

Cause
-----

Not shown by a run yet. The pattern (pulses stretched or cut right after the sums' waveform changes, then a phase
recovering over more than 100 ns) points at the limiter's coupled input and slicing nodes at ss_cold, as in the
design review's finding on code changes at 300 MHz. The limiter's redesign for amplitude-independent delay is
expected to change both the stall and the settling, and ``fmax`` at ss_cold is the run that shows whether it does.

Fix
---

The rebuilt limiter (see the note on the limiter's amplitude dependence) closes it. ``fmax`` at ss_cold with that
limiter and the extracted array loses no cycle at any change, the pulse count in the settled windows is whole, and
the sums' common mode moves by 4.2 mV at most. The phase after the 90 and 180 deg changes at ss_cold still had not
settled within 1 deg by the end of the 150 ns hold, and the bench says so rather than print a settling time.
