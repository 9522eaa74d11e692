Reference mirror of the command benches
=======================================

The Tcl command benches (``rot``, ``wake``, ``power``, ``lstart``, ``fmax``, ``jitter`` and the control-current
search) fed IREF from a pfet mirror 100 um wide, where the plain decks use 20 um for the same 20 uA.

Cause
-----

``bench::current_source`` chose the mirror's width by comparing its value with 50 uA, and IREF is passed as the
header's parameter name ``iref``, not as a number. Tcl compares a word with a number as strings, and ``iref`` sorts
after ``5e-5``, so every reference mirror took the control mirror's 100 um. ngspice reads the bare parameter name
as its value, so the current itself was right (a one-line deck with ``dc iref`` gives 20 uA); only the mirror's
size, its capacitance at the pin and its compliance differed from the decks'.

Fix
---

The command benches pass IREF as the number the corner gives (``bench::param iref``), so the mirror takes the
decks' 20 um, and ``bench::current_source`` stops with an error on any value that is not a number. Found while
reading a ring run's deck on 2026-12-23 (first mended with a special case for the word ``iref``, then at the
callers).
