Power-down current three times the limit
========================================

The first ``pd`` run at ff_hot drew 5.94 uA from VDD in sleep against the specification's 2 uA.

Cause
-----

An operating point of the sleeping macro with every block on a supply of its own, at ff, 1.98 V, 85 C, gave:

========================  ==========
block                     current
========================  ==========
dp_wdec, I cell           2.33 uA
dp_wdec, Q cell           1.58 uA
dp_lim                    1.47 uA
dp_bias                   0.49 uA
dp_ring                   0.05 uA
dp_ctrl (hvt kit cells)   0.015 uA
========================  ==========

Almost all of it is subthreshold current in pfet_01v8 devices of L = 0.15 um that are off with the full supply
across them: the decoders' drivers and NOR stacks, the limiter's output driver and restoring inverter, the
sleep inverters, and the VB_IN mirror in ``dp_bias``, whose drain is parked low in sleep. At ff, 85 C a 1 um
wide device of L = 0.15 um leaks 52 nA, one of L = 0.18 um 2.5 nA and one of L = 0.2 um 0.13 nA, while the
on-current falls only 7 % and 24 %. The nfet_01v8 devices leak about 0.05 nA each and do not matter.

Fix
---

Every pfet_01v8 that is off across the supply in sleep is L = 0.2 um where speed does not matter (decoders,
sleep inverters, the VB_IN mirror, whose widths were scaled to keep W/L), and L = 0.18 um with 25 % more width in
the limiter's restoring inverter and output driver. The ring's loads and the limiter's stage carry no Vds in
sleep and keep L = 0.15 um. The result after the fix is in the README's table (``pd``, ff_hot).
