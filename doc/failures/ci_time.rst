CI wall time
============

The architecture's budget is the whole CI, faults included, within 30 min on 8 cores. The first cut's CI took
23.8 min; with the extracted array, the rebuilt limiter, the code-change sequence of ``fmax``, ``lamp``, ``jitter``
and the planted faults it took 3378 s (56 min) in the CI run of commit 7a678a6 on a quiet 8-core machine.

Cause
-----

Whole-circuit transients with the logic (``rot``, ``fmax``, ``wake``, ``power``, ``lstart``, ``pd``) take most of
the CPU. In a profile of the first 150 ns of the 32-code deck at tt (``rusage all``) the matrix load was 74 % of
the run, about 8.8 ms an iteration, against 3.4 ms on the analog chain alone, at the same number of time points.
Each iteration evaluates about 2070 transistors, 1533 of them the logic's kit cells and 318 the extracted array's
fingers (76 devices on its schematic). The 32-code transient alone then takes 1601 to 1693 s of one thread
(``doc/mismatch.rst``), so it is the critical path even with a core to itself. ``signoff`` also dispatches the
benches in the order of their rows, the specification's first and the project's own after them, so ``fmax`` and
``lamp``, which only feed the project's rows, start when the others have left the queue, and the planted faults run
after the main pass.

Attempts
--------

1. Commit ec9adcf: ``.option klu`` in every transient deck, the 32-code sweep starting near RDY, the wake, power and
   lstart transients cut to what their rows need, ``quad``'s windows cut. CI of 7a678a6: 3378 s.
2. This revision: each bench's step checked against a finer run and widened where the figures stayed put.
   ``pd`` lets the step grow to 1 ns once asleep (15.0 min to 4.1 min of one thread at ff_hot, 0.0547 and 0.0545 uA);
   ``tune`` uses a 50 ps step (243 s to 109 s at tt, -20 C; figures within 0.15 %); ``wcell`` takes 100 points a
   period instead of 200 (phases within 0.011 deg, about half the time). ``lamp`` grew by two ring runs a corner,
   about three minutes of one thread, to take its drive from the ring at the corner
   (``doc/failures/lamp_fixed_amplitude.rst``).
3. Simulator options, tried on one ``quad`` sample at tt against a 25 ps reference step and rejected: device
   bypass (``.option bypass=1``) saved about 14 % on the whole circuit but moved the I-tap phase by 0.6 deg; a
   200 ps largest step cut the time points by 12 % without a shorter run time in that trial.

4. Fewer devices in every run that holds the array or searches the control current. The benches now simulate the
   drawn array from Magic's extraction with each device's parallel fingers merged into one kit instance with m = N
   (``scripts/merge_fingers.tcl``, the ``extracted`` key of the array's entry): 76 transistors instead of 318 fingers
   and 18 shorted dummies. The search's ring run leaves out the two decoders (248 transistors) and holds the array's
   gate lines at the rails at code 0's levels, as the decoders do. The comparisons below ran by hand, one ngspice
   thread each, on copies of decks from the CI run of commit 8cfd3df in which only the netlist changed.

   - One ``quad`` sample at tt with nominal devices, 20 ps step and trtol = 1: the same I-tap frequency, phases and
     quadrature error to six digits on both netlists (249.998 MHz, 0.465984 deg), in 77.7 s against 122.7 s. At the
     benches' 100 ps step the two give 0.546 and 0.481 deg, which is the coarser step's own scatter about the fine
     run. The operating points agree within 10 uV at every node.
   - The model's block run at ss_cold: 46.9 s against 81.8 s. A ring run of the search: 23.4 s against 28.5 s.
   - The ring run without the decoders at tt and 80 uA: 243.973 MHz against 243.972 MHz, the tap amplitude within
     0.02 mV and its common mode within 0.6 mV, in 11.8 s against 24.7 s.

   The merge keeps each finger's width. One device of width N w with nf = N gave 1.2 % less drain current than two
   fingers at ss, because the kit scales the corner shift of Vth by a factor of w, while m = N with mult = N matched
   the fingers exactly at tt and ss.

Not tried: a logic with fewer flops. Of the 1982 transistors that a whole-circuit run now evaluates, 1551 (78 %) are
the logic's kit cells (431 analog, 248 of them in the decoders), so the 32-code transient stays near 20 min of one thread and the CI well above 30 min, and the
budget stands in ``signoff/pending`` (``ci_wall_time``, ``rot_cpu_time``) with the figure of the last CI run.

Result
------

CI of commit 645a6be, a clean clone with an empty HOME on the quiet 8-core machine, 2026-12-23: exit 0 after 2959 s
(49 min, from 3378 s). The 32-code transients took 1641, 1801 and 1550 s at tt, ss_cold and ff_hot from the start;
``fmax`` started 1289 s in and took 1169 to 1378 s, so the main pass ended at 2670 s; the planted limiter fault
then took 180 s and ``dp_warray.toml`` about 85 s. The budget stays unmet.

The CI of commit b1af72b, after a bench change that leaves every run's length as it was, took 2914 s (the
32-code transients 1459, 1606 and 1392 s, ``fmax`` 1205 to 1447 s).

The CI of commit 7028148, which adds the model's 27 runs, the model step at the end of ``rot``, the logic's
bench and its flow, took 3425 s (the 32-code benches 1313 to 1532 s with their block runs, ``fmax`` 1012 to 1220 s,
the two model-figure faults about 390 s each).

A CI run of commit 764fce5 on 2026-12-23 failed: ``rot`` at ss_cold had not finished after its 60 minutes. For most
of that run an earlier CI run that had been killed left three of its ngspice runs going, so eleven
simulations shared the eight cores, and the 32-code benches took 3287 to 3600 s instead of about 1500 s. The run is
not a measure of the CI's time, and it shows that ``rot`` keeps only about twice its normal length under its
time-out.

The CI that ran when commit 764fce5 was submitted, on the machine that lands the work, failed after 5175 s:
``fmax`` at tt and at ss_cold reached the bench's 30 min time-out, and ``rot`` took 1875 to 2537 s (1313 to
1532 s in the CI of 7028148 here). Nothing in the circuit or the benches had changed between the two; the run was
about 1.3 to 1.7 times slower than the runs here. A time-out is the sign-off's guard against a run that hangs and
judges nothing of the circuit, so ``fmax`` now has 60 min like ``rot``, which leaves it about three times its length
here. Its CPU budget, 2 min in the architecture, stays unmet and stands in ``bench_cpu_budgets``.

The CI of commit 8cfd3df, which launches EN from the rising edge and adds the limiter's enable latch (14 transistors)
and gives ``fmax`` its 60 min, took 3817 s on a clean clone with nothing else running, and ended SIGNOFF PASS on
both configurations. Its 32-code benches took 1623 to 1900 s against 1313 to 1532 s in the CI of 7028148, ``fmax``
1061 to 1269 s and ``wake`` 546 to 682 s. With 1900 s here and a landing machine that ran ``rot`` 1.66 times
slower, 60 min would leave too little, so ``rot`` now has 90 min.

The CI of commit 14c91d2, which changes only documents, the datasheet's table generator and ``rot``'s time-out, took
3827 s on a clean clone with nothing else running, ended SIGNOFF PASS on both configurations, and printed every
figure of the CI of 8cfd3df to the last digit. Its 32-code benches took 1482 to 1695 s and ``fmax`` 1119 to 1381 s,
so the same benches on the same machine vary by about a tenth between runs, and part of the rise since 7028148 is that
spread. The rest has not been looked into.

The CI of commit cbbdee8, which wraps two lines of the logic bench, took 3631 s and printed the figures of the CI of
8cfd3df.

The CI of commit d31df0c, the fourth attempt, took 2142 s on a clean clone with nothing else running and ended
SIGNOFF PASS on both configurations. The runs took 12188 s of one thread in all (first to last file of each run
folder), against 20546 s in the CI of cbbdee8. The 32-code benches took 1139 to 1271 s, the model's 24 mismatch samples 58 to 93 s (142 to 253 s before),
``wake`` 381 to 487 s and ``quad``'s samples 35 to 47 s. Every run of the specification's rows had left the queue
1126 s in, and ``fmax`` then took 711 to 808 s, so the main pass ended at 1940 s, the planted faults took 141 s and
``dp_warray.toml`` about 40 s. Even packed without a gap the 12188 s would take 1523 s on 8 cores, and the faults,
the array's configuration and the build add about 200 s, so the 30 min budget can only be reached with less CPU, of
which the logic's kit cells in the whole-circuit runs are the largest share. Splitting ``fmax`` into two benches
would end the main pass about 250 s sooner, but it was not done: the two halves would each repeat the 380 ns wake-up
and would still leave the CI above 30 min.

Every figure of the run lies within the spread seen between earlier CI runs of one netlist, except the settling
times that ``fmax`` prints beside its rows. At ss_cold the edges after two changes scatter by up to 1.02 deg and at
ff_hot the phase drifted by up to 0.34 deg at the end of two holds, so settling within 1 deg could not be told there,
where the CI of 8cfd3df had told it for every change.

The CI of commit 3b8b832, which changes only documents and comments, took 1980 s on a clean clone with nothing else
running, ended SIGNOFF PASS on both configurations and printed every figure of the CI of d31df0c, mismatch samples
included, to the last digit. Its runs took 11020 s of one thread in all. The 32-code benches took 991 to 1153 s and
``fmax`` 724 to 797 s from 965 s in, so the main pass ended at 1786 s. Between two runs of the same netlists the
time thus moves by about 8 %, and the budget stays unmet in both.

A fifth attempt, against the one-thread budget of 7200 s for the whole CI, runs the logic as an Icarus
co-simulation of its mapped netlist where it only loads codes (``scripts/ctrl_events.tcl``,
``benches/lib/dp_ctrl_events.sv``, ``studies/events.toml``). A signoff run of commit ff1f375 with six workers spent
10720 s of one thread. In the co-simulated 32-code transient at tt the transient took 3.7 min against 13 min with the
transistor logic, and every code's phase lay within 0.69 deg of the transistor run (0.97 deg at ss_cold), which is
more than the 0.1 deg that the comparison asks for and more than the spread between earlier runs of one netlist.
At ff_hot the first bridge, a threshold at mid-supply with no hysteresis, passed unknown states while CLK_INT rested
near the restoring inverter's threshold during the limiter's start, so the count ended after 91 ns and the weights
stuck. The bridge now has a tenth of the supply of hysteresis either side of mid-supply, which has not been rerun.
The sign-off keeps the transistor logic until the comparison, at the sign-off's step and at a fifth of it, is
recorded at every corner.

The sixth attempt uses the co-simulation where the events study shows it matches (``doc/events.rst``): the code
changes of ``fmax`` at tt and ff_hot, in a run of their own that starts from sleep with the code already loaded and
changes it from six cycles after RDY. The hold and first pulse run on the transistor logic to 40 cycles after the
latest RDY, as before. At ss_cold ``fmax`` keeps its one transient on the transistor logic, because a second
transient on transistors would repeat the wake-up. ``rot`` keeps the transistor logic at every corner: at 10 ps
the two logics still lay 0.178, 0.836 (at 20 ps) and 0.109 deg apart at tt, ss_cold and ff_hot, against the 0.1 deg
asked, so the largest lever, about 1000 s of the 32-code transient a corner, is not taken. ``jitter``
grew by about 17 s a corner to add the array's and the limiter's parts.

The model's block runs were tried shorter at ss_cold (``make cycles-comparison``, ``studies/cycles.toml``), against
the sign-off's two periods a state, the window from 0.95 of a period and a first wait of 150 ns. The largest move
of any state's phasor, taken at its cell's full-scale fundamental, was 2.99 deg with 1.5 periods a state, 8.50 deg
with 1.25, 0.90 deg with 1.75, 0.14 deg with a first wait of 100 ns, 0.50 deg with 60 ns and 0.93 deg with 1.75 periods and 100 ns, all above the
0.05 deg that a cut may move them. The block runs therefore keep their length.

The CI of commit d8dde18, which carries the sixth attempt, took 2719 s on a clean clone with an empty HOME and
nothing else running, and ended SIGNOFF PASS on both configurations. It printed a one-thread sum of 14721 s against
15829 s in the CI of 7750253 (rot 4354 s, fmax 2490 s, the model's 27 block runs 2453 s, wake 1396 s, quad 1131 s,
the faults 861 s). ``fmax`` took 688 and 638 s at tt and ff_hot against 1110 and 999 s, and 1164 s at ss_cold, where
it is unchanged. Its hold and first-pulse figures are those of the CI of 7750253 except ``first_pulse_ratio``, whose
median now spans the hold's run only (0.9966, 0.9948 and 0.9991 against 1.0008, 0.9948 and 0.9995). The budget of
7200 s stays unmet after this attempt and stands in ``signoff/pending`` (``ci_cpu_budget``).


The seventh attempt, the third against the 7200 s budget, looked for work that no row needs outside the logic's
transistors, and measured each candidate against the run it would replace before taking it. Only the first item
below was taken.

- Counting. A planted fault's own run folder holds the folders of its runs, so its span from first to last file is
  their wall time, and ``.ci/run`` counted those runs a second time: 319 s of the 13837 s that the CI of commit
  c8ee6bd printed (13518 s counted once). ``.ci/run`` now leaves out a folder that holds other run folders. This
  corrects the measure; it saves no work.
- The decoders out of ``quad``. With the array's gate lines held at the decoders' levels by sources, as in the
  search's ring run, one ``quad`` sample took 16 s against 45 s (``signoff sim`` of ``quad`` at tt, 2026-12-24,
  against the CI of c8ee6bd). But at tt with nominal devices the I tap's phase moved from 100.03 to 100.31 deg, the
  Q tap's from 190.72 to 191.35 deg and the quadrature error from 0.692 to 1.042 deg. Over the 24 samples each
  sample's ring frequency stayed within 0.05 % of its run with the decoders, so the ring's mismatch draws were the
  same, but the quadrature error moved by -1.75 to +2.41 deg (mean +0.78), its sigma grew from 0.82 to 1.55 deg and
  the three-sigma figure reached 5.80 deg against the row's 4. The decoders' output stages thus take part in the
  array's phase at the sign-off's precision; whether through their drive impedance on the gate lines or through the
  mismatch draws of the devices after the ring was not isolated. ``quad`` keeps its decoders, and ``lamp``, whose
  gate lines the decoders also hold, was not tried without them.
- Simulator tolerances in the 32-code transient at tt. The deck of the CI of c8ee6bd was rerun by hand with one
  option changed, several runs side by side, and each run's phases compared with the transistor run at 10 ps of the
  events study (``doc/events.rst``). The sign-off's own settings (trapezoidal, reltol 1e-3, trtol 3) reproduced the
  CI's waveform exactly in 1332 s of user time, within 0.765 deg of the 10 ps run at every code (0.208 deg on
  average, 0.204 deg RMS about that). Gear integration was slower (659 ns simulated when the sign-off's settings had
  reached 903 ns) and was stopped, as was gear with reltol 2e-3, which kept the sign-off's pace. reltol 2e-3 took
  974 s, 27 % less, but moved the codes by 1.99 deg on average and up to 3.38 deg from the 10 ps run, with 0.371 deg
  RMS about the mean. reltol 2e-3 with trtol 1.5, and 5e-3 with 0.6, which keep trtol times reltol and so the
  truncation error allowed, took as many time points (27440 and 27468 against 27473) and as long (1394 and 1349 s of
  user time, with more runs beside them) and lay within 0.733 and 0.596 deg of the 10 ps run: no saving.
- Shorter code steps in the 32-code transient. Recomputed from the ``rot.dat`` of the CI of c8ee6bd, a window one
  cycle earlier, the sixth to ninth of a code's ten cycles in place of the seventh to tenth, moves a code by up to
  0.35, 0.33 and 0.45 deg at tt, ss_cold and ff_hot, and the sixth cycle's output edge still lies 0.23 and 0.52 deg
  early on average at tt and ff_hot. A code keeps its ten cycles.
- The search's ring run waits 200 ns after release before it counts ten cycles. Counted from 150 ns, the frequency
  read 0.023, 0.045 and 0.004 % low at tt, ss_cold and ff_hot (the bias's slow tail; one run a corner of the
  search's last deck of the CI of c8ee6bd, to 460 ns). That would move every bench's control current, and so its
  figures, to save at most 15 % of the ring runs' 1151 s; not taken.

Not tried: a logic with fewer flops, for example a weight register that holds the five code bits instead of the ten
weight bits, about 130 of the 1982 transistors of a whole-circuit run, because it changes the circuit that the rows
judge and lets the decoder's glitches reach the array.

Counted once, the CI run of commit c8ee6bd, whose circuits and benches this attempt leaves as they were, spent 13518
s of one thread: ``rot`` 4028 s, ``fmax`` 2622 s, ``model``'s 27 runs (a search and a block run each) 2051 s,
``wake`` 1345 s, ``quad`` 1048 s, the planted faults' runs 503 s, ``power`` 413 s, ``lstart`` 379 s, ``lamp`` 290 s
and the rest 839 s. The budget of 7200 s therefore stays unmet after three recorded attempts against it. What
remains of the cost is the whole-circuit transients with the logic's 1551 kit-cell transistors, which rows judge or
which the events study could not replace within 0.1 deg (``rot``, ``fmax``, ``wake``, ``power``, ``lstart``,
``pd``), the model's block runs, whose decoders one planted fault needs, and ``quad``'s 24 samples. It stands in
``signoff/pending`` (``ci_cpu_budget``) with its best figure.
