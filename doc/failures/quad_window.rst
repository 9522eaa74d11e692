Quadrature bench after the array was drawn
==========================================

In the CI run of this revision ``quad`` failed at tt. Three of its 24 mismatch samples ran more than 6 % below f_op
(233.7 to 234.8 MHz) and stopped on the bench's frequency window, and two samples printed an error near 150 deg.

Cause
-----

Two faults of the bench. Its fixed control current (79.8 uA) came from a search with the array's schematic, and
the extracted array loads the ring taps more, so the ring ran about 2.3 % slow on average (244 MHz over the 24
samples). The frequency window caught exactly this, as it was meant to. Then the transient had been cut to 400 ns
with code 8's window starting at 380 ns, so at about 240 MHz the window's last OUT edge fell after the stop. The
failed measurement kept the value of an earlier cycle and gave a negative delay rather than an error.

Fix
---

The control current is the rot bench's search with the extracted array (82.35 uA), code 8's window starts at
370 ns, the transient stops at 410 ns, and the deck stops with an error when an OUT edge is not found after its I-tap
edge. The fixed bench has run on two samples only; the 24-sample row stands in ``signoff/pending`` until CI reruns
it. The spread of the I-tap frequency over the samples (about 2.7 % sigma in that run) is larger than the 1.0 to
1.4 % that the plan assumed for the 6 % window.
