Operating frequency off by 4 %
==============================

The first whole-circuit run of ``rot`` at tt ran at 240.1 MHz, although the control current came from a search
that had reached 250.002 MHz.

Cause
-----

The search deck wired bias, ring, array, decoders and limiter itself and left out the inter-block wire loads that
``dp_top`` places on the eight ring taps (6 fF each). The taps carry about 120 fF, so the extra load lowers the ring
frequency by about 4 %.

Fix
---

The analog chain and its wire loads are one subcircuit, ``dp_core``, in ``circuits/dp_top.spice``. ``dp_top`` is
``dp_core`` plus the logic, and every bench that runs without the logic (the search, ``quad``) instantiates
``dp_core``, so the search sees exactly the load of the whole circuit.
