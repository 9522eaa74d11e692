Pulse count off by one on a rise under way
==========================================

The schematic ``fmax`` run at ss_cold reported a pulse deficit of 1 in the window of code 4, although OUT's
mid-level rises in that window came exactly one I-tap period apart and every pulse reached 1.62 V.

Cause
-----

At ss_cold OUT lags the I tap by about 327 deg, and behind the tree's 200 ohm and 1 pF its 90 % crossing comes
about 0.3 ns after its mid-level crossing. The rise that begins just before the window's first I-tap edge was
still under way at that edge (1.36 V). ``full_swing_rises`` took the level at the window's start to decide whether
the output had been low, found it above 10 % of the supply, and dropped that rise. The first cycle of the window
then held no counted rise. The earlier fix for rises near the window's ends (``pulse_count_window.rst``) used
ideal edges and could not show this.

Fix
---

``full_swing_rises`` now looks back before the window's start and takes the output as low when its last crossing
there was a fall below 10 % rather than a rise above 90 %. A pytest case drives the window's start into the middle
of an RC-shaped rise. Read again from the same waveform, the deficit is 0 in both windows at ss_cold and stays 0
at tt.
