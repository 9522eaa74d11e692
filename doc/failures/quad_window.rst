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
edge. The fixed bench ran its 24 samples twice: in the CI run of commit 7a678a6, where the row was met (that run's
figures were not kept here), and in one ``signoff sim signoff/diophase.toml quad --corner tt`` of the same circuits
on 2026-12-23, which gave a quadrature error of -1.37 to 2.13 deg (sigma 0.90 deg), -2.35 to 3.06 deg as mean -+ 3
sigma, against -4 to 4 deg. The I-tap frequency ran 239.7 to 264.9 MHz over the samples (sigma 6.55 MHz, 2.6 %),
all within the 6 % window, but the spread is larger than the 1.0 to 1.4 % that the plan assumed for that window.
