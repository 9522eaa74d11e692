Array tail headroom below target
================================

The first ``wcell`` run at tt printed a tail Vds margin of -28 mV, so the input-pair tails of ``dp_warray`` sat at
about 0.22 V at the tap's crossing, short of the 0.25 V target that keeps them saturated at ss_cold.

Cause
-----

VB_IN is a diode in ``dp_bias`` plus 0.3 V across a resistor, and the diode is meant to run at the pairs' current
density. The pairs were lengthened from 0.3 um to 0.45 um for offset, and the diode kept L = 0.3 um, so it ran at
two thirds of the pairs' density. Each pair device then needs more Vgs than the diode, and the tail node sits lower
by the difference.

Fix
---

The VB_IN diode is 1/0.45, the pairs' length, so it runs at 9.0 uA per square against the pairs' 9.4.
The result after the fix is in the README's table (``wcell``, tt).
