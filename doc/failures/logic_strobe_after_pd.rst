Logic bench comparing inside the reset delay of the netlist
===========================================================

The first run of the logic bench on the mapped netlist (kit cell models with 100 ps flops, run by hand in a
scratch folder) gave one mismatch in ``pd_released``: EN was still high at a comparison where the reference
already had it low.

Cause
-----

That case raised PD 0.2 of a period after a rising edge, 0.17 ns before the comparison a quarter period after
the edge. In the netlist PD clears the synchroniser and the synchroniser clears EN, two flop delays (0.2 ns)
later, so the comparison fell inside the reset path's own delay. The RTL has no delay and passed.

Fix
---

PD now rises at least 0.4 ns before the next comparison (0.1, 0.3, 0.35, 0.6, 0.85 and 0.9 of a period after a
rising edge). The comparisons themselves were left as they were. The PD cases also run with a non-zero code
now, so that the weights' return to code 0 in sleep is seen.
