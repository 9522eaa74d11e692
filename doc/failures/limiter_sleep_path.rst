Sleep path through the limiter's nfet half
==========================================

The second version of the limiter, with the complementary stage's nfet half dc-coupled from the limiting stage
and its tail on VBN_W, had a path from VDD to VSS in sleep. It was found in the netlist before the ``pd`` run.

Cause
-----

In sleep the limiting stage is off, so its loads pull both gates of the nfet half to VDD, and VBN_W is never
discharged. The nfet half then sank its 200 uA tail current from X, which the sleep clamp holds at VDD.

Fix
---

A switch on PDB stands between the nfet half and its tail, as in the limiting stage. ``pd`` at ff_hot then gives
0.054 uA for the whole macro.
