Limiter start close to its limit
================================

The first ``lstart`` deck took the first rise of CLK_INT past 90 % of the supply and reported 2.5 ns at tt. The
waveform showed otherwise: CLK_INT rose as the limiter woke, stayed high, and toggled once a cycle only from about
77 ns after release. With the start measured properly the figure was 97 ns against the specification's 100 ns.

Cause
-----

The measurement did not ask for a clock. Behind the long start, the ring runs within 1.1 ns of release, but VB_IN
is parked low in sleep and at wake its 20 uA branch must charge the eight divider nodes of ``dp_warray`` and its own
200 fF, about 2 pF in all, to 1.15 V. Until then the input pairs carry little current and the sums do not swing.

Fix
---

``lstart`` is a command bench. Its start time is the first full-swing CLK_INT rise (past 90 % of the supply after a
fall below 10 %) from which every I-tap cycle to the end of the run holds exactly one such rise, measured by
``diophase.start`` with pytest cases for a level that rises and stays high, a runt cycle and a clock at half rate.
The VB_IN branch runs at 100 uA (diode and resistor scaled with it) and the divider bias resistors are 48 kohm
rather than 95 kohm, so the divider nodes settle with a 10 ns time constant. The divider's lead at 250 MHz grows
from 1.5 to about 1.8 deg, and it is common to all four pairs. The result is in the README's table (``lstart``).
