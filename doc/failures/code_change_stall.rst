Output stalls after a code change at ss_cold
============================================

``fmax`` steps the code after RDY at 300 MHz (0 to 4, 4 to 12 and back, 4 to 20 and back, 4 to 3 and back) and
counts the I-tap cycles lost at each change. With the split dump and the first limiter, the row
``code_change_cycles_lost`` was met at tt and missed at ss_cold on the schematic.

What was seen
-------------

At ss_cold the change from 12 to 4 (90 deg earlier) lost one cycle. OUT rose 12.0 ns after PH changed, stayed
high for 3.8 ns where its pulses are 1.3 ns wide, and rose next at 18.0 ns, 1.8 periods later where the step
alone would put the next rise 0.75 periods later. Every other change lost none. The sums' common mode moved by at
most 2.8 mV at a change (about 120 mV in the first cut), so the split dump had removed that cause.

The phase also settled slowly at ss_cold. After the changes from 4 to 12 and from 4 to 20 it was still moving at
the end of the 150 ns hold, and after 4 to 20 it rose by 2 deg between 66 and 150 ns. An earlier array schematic,
run with longer holds, lost 3 or 4 cycles after the 90 and 180 deg changes and 1 after the one-step change from 4
to 3 (a runt pulse).

Cause
-----

The pattern (pulses stretched or cut right after the sums' waveform changes, then a phase recovering over more
than 100 ns) pointed at the first limiter's coupled input and slicing nodes, whose slicing level followed a
coupled mean at ss_cold.

Fix
---

The limiter was rebuilt so that its delay no longer follows its input's amplitude (``limiter_am_pm.rst``). With
it and the extracted array, ``fmax`` loses no cycle at any change at tt or ss_cold. Every change then settles
within 1 deg, in at most 34 ns at tt and 83 ns at ss_cold (the change from 20 to 4), and the sums' common mode
moves by at most 7.1 mV. ff_hot has not been run with the rebuilt limiter.
