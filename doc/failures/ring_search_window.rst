Ring search run too slow for its window
=======================================

In the CI run of commit 7028148 the ``model`` bench failed at ss_cold for mismatch sample 7, so the stretch row
``rms_phase_error_mismatch`` had no value at that corner. The first run of the control-current search, at the
geometric mean of the ICTL range (63 uA), stopped with ``measure span ... out of interval``.

Cause
-----

The search's ring run measured twenty I-tap cycles from the first rising crossing after 200 ns, and the run ends
at 340 ns, so it needs about 150 MHz. At ss_cold the ring runs at 150 MHz at 63 uA, and the sample's
mismatch took it to 144 MHz (the same run repeated by hand on that sample's header after the fix). Every command
bench that searches the control current shares this run, so any of them could have failed the same way.

Fix
---

The run measures ten cycles, which fit the same 340 ns transient down to 79 MHz. The crossings are
interpolated, so ten cycles still resolve the frequency far better than the search's 0.2 % tolerance.
