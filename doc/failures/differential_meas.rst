Differential measures in a control block
========================================

A ``meas`` on ``v(P0,N0)`` inside a ``.control`` block stopped the first ring decks with an error, so no
frequency was printed.

Cause
-----

In a ``.control`` block ngspice 45 takes the argument of ``meas`` as a vector name and does not accept the
two-node form there.

Fix
---

Every bench forms the differential tap as a vector first (``let i_tap = v(P0) - v(N0)``) and measures the vector.
