Settling called on a phase still drifting
=========================================

The first version of the code-change measurement (``python/diophase/change.py``) took a code's settled phase
from the last five OUT edges of its hold and called the phase settled when those five and the five before them
agreed within 0.25 deg. On the schematic ``fmax`` waveform at ss_cold, with every code held 45 or 90 cycles, it
reported the change from 20 to 4 settled 168.5 ns after the change. The phase was then still rising. It was
3.2 deg 70 ns after the change and 7.0 deg at the end of the 300 ns hold.

Cause
-----

Five edges span 17 ns at 300 MHz, far less than the time constant of the drift. With the 100 ps print step a
single edge also scatters by up to about 0.5 deg, so the means of two groups of five differ by about 0.2 deg
even where the phase stands still. The check could neither see a slow drift nor pass a settled phase reliably.

Fix
---

The settled phase is now the mean over the last quarter of the hold. The phase counts as still moving when that
mean differs from the mean over the quarter before it by more than 0.3 deg and by more than three standard errors
of the difference, taken from the edges' own scatter. A first version without the scatter term called the change
from 20 to 4 at tt unsettled (0.31 deg) where the edges only scattered by about 0.8 deg peak to peak around a
steady 176 deg. A change that is still moving is reported as such, and ``fmax`` then prints that plainly in place of
a ``settle_ns`` figure. Where the phase stands still but single edges of the last quarter lie more than 1 deg from
it (up to 1.25 deg with the reworked limiter at ss_cold), ``fmax`` says that settling within 1 deg cannot be told
rather than calling the phase unsettled. The pytest cases cover a decay that settles within the hold, one that
does not, settled edges with 0.3 deg rms of scatter, and a steady phase whose edges scatter past 1 deg.
