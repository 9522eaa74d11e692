Pulse count off by one at the window's end
==========================================

The first ``fmax`` run at tt reported a pulse deficit of 1 at 300 MHz, although every OUT pulse in the
transient reached full swing and the rise-to-rise times stayed between 3.30 and 3.34 ns within each code.

Cause
-----

The measurement counted I-tap edges and full-swing OUT rises in the same time window and took the difference.
OUT lags the I tap by about 117 deg, so one rise near either end of the window can fall outside it while its
I-tap edge falls inside, and the counts then differ by one with no pulse lost.

Fix
---

The measurement now takes every whole I-tap cycle in the window and counts the cycles that do not hold exactly one
full-swing OUT rise (``missed_cycles`` in the wake measurement). The pytest cases cover output lags of 10, 120,
250 and 350 deg at both ends of a window, one runt pulse, and a clock at half the rate. Read again from the same
run's waveform, the deficit is 0 in both windows.
