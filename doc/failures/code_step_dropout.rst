Output lost after a code step at ss_cold
========================================

At ss_cold and 300 MHz, ``fmax`` found OUT stopped for five I-tap cycles right after the code stepped from 0 to 4,
and ``rot`` at ss_cold missed both phase rows (8.36 deg at code 16, 3.93 deg rms).

What was seen
-------------

A transient of ``dp_core`` alone at ss_cold, ICTL for 300 MHz, with the code driven from 0 to 4 at 300 ns (no
logic), shows the dropout without the logic:

- The sums fall by about 0.12 V at the step, because the load then carries 22 units rather than 15.
- Through the limiter's input coupling both inputs fall by about 0.09 V and recover over about 12 ns
  (80 kohm and 150 fF).
- At ss_cold the stage rejects little of that common-mode step, so the mean of X rises by about 0.3 V, and the
  restoring inverter's coupled input Y (160 kohm and 70 fF, 11 ns) stays above its trip point.
- CLK_INT stays low from about 305 to 315 ns and then recovers.

Cause
-----

The dump sends unused current to VDD, so the sums' common mode moves with mI + mQ at every code step. At tt and
ff_hot the limiter rides through it. At ss_cold its stage has too little common-mode rejection. The same recovery
inside the 10 cycles of a code is the first suspect for the ss_cold phase errors, which are largest at the codes
next to the axes.

Fix
---

Each dump device is split into two halves that feed SUM_P and SUM_N equally. The dumped current of the two pair
halves carries the signal with opposite signs, so the halves cancel in each sum. Every sum then carries the same DC
current at every code, and the differential weight is unchanged. ``fmax`` now prints the sums' common-mode step at
a code change: 1.7 mV at tt and 4.2 mV at ss_cold with the extracted array, against about 120 mV before. With the
split dump alone, ``rot`` at ss_cold improved from 3.93 to 2.63 deg rms, and the rest of the error was the
limiter's amplitude dependence (see that note).
