Coupling between the divider nodes of the drawn array
=====================================================

The first extraction of ``layout/dp_warray.tcl`` that passed DRC and LVS (``signoff run`` with ``--only
drc,lvs,pex``, run folder ``/tmp/lay/run2``) coupled the gate nodes of different taps by up to 10 fF. The largest
were d3_gp to q_gp (10.4 fF), i_gp to q_gp (8.4 fF) and d1_gp to i_gp (7.1 fF). Each node has 60 fF from its own tap
and 151 fF to VSS, so 10 fF puts about 4 % of the neighbouring tap on the pair's gate. With 45 deg between
neighbouring taps that is close to 2 deg of phase, on the same order as the whole phase budget.

Cause
-----

The eight R1 resistors were drawn as one block under the tails. Each divider node therefore ran on a metal3 link
from that block, past the pair row, up to its capacitors in the column beside the array, up to about 100 um. The
four links on each side ran next to each other at 0.3 um spacing over that length.

Fix
---

Each R1 now lies in its own lane outside its capacitors and meets the top capacitor's bottom plate directly. The
columns are centred on the pair row, so the links are 8 to 26 um long (the I and Q links are the short ones), and in
the channel they alternate with VSS lines. In the pair row the gate tracks of different taps are separated by VSS
tracks. The next extraction (``/tmp/lay/run3``) gave at most 0.38 fF between the nodes of different taps (d3_gp to
q_gn). The nodes now carry 20 to 23 fF to VSS against the schematic's 3 fF estimate, the same on the p and n halves
of each pair within 0.3 fF.
