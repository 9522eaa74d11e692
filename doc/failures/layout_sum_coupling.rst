Unequal coupling of the steering nodes to the two sums
======================================================

The same first extraction (``/tmp/lay/run2``) coupled each steering source node more to one sum than to the other.
i_dp had 29.4 fF to SUM_P and 22.5 fF to SUM_N, and q_dp 34.3 fF and 22.1 fF. SUM_P and SUM_N were coupled to each
other by 32.5 fF. A node carries its pair's signal at every code, so an unequal coupling adds a part of the tap to
the sum that does not scale with the weight, which matters most at the small weights next to the axes.

Cause
-----

In every steering row the node's metal2 track lay next to the SUM_P track only, with SUM_N beyond it. The metal3
trunks of the nodes and sums in the middle of the array were neighbours, so q_dp ran beside SUM_P and SUM_P beside
SUM_N over the array's height.

Fix
---

The node track now lies between the two sum tracks, with SUM_P below it in the lower half's rows and above it in the
upper half's. In the middle of the array the trunks are ordered i_dp, VSS, q_dp, VSS, SUM_P, VDD, SUM_N, VSS, q_dn,
VSS, i_dn. After the fix (``/tmp/lay/run3``) every node's coupling to the two sums is 29 to 30.5 fF on each, equal
within 1.4 fF, and SUM_P to SUM_N is 7.9 fF.
