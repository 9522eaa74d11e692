Mismatch of the whole circuit
=============================

``make rot-mismatch`` runs the 32-code transient of ``rot`` at tt for five fixed-seed mismatch samples
(``studies/mismatch.toml``, seeds 1 to 5) and prints each sample's RMS and largest phase error, for the phase-domain
model's mismatch sweep to be compared with. The study's configuration includes the project's, so the same command
also runs the nominal transient at tt.

Run: ``make rot-mismatch JOBS=6`` on 2026-12-23, with the circuits of commit 7a678a6 (unchanged since) and the
benches of the commit that adds this record (its reference mirror for IREF is the decks' 20 um one; its lamp, tune,
wcell and pd changes do not touch ``rot``). Weighting array extracted (capacitance only), every other block on its schematic, the logic as
the kit's cell transistors. Six transients ran side by side on the 8-core machine with one or two single benches
beside them.

.. list-table::
   :header-rows: 1

   * - run
     - ICTL (uA)
     - RDY after release (ns)
     - RMS error (deg)
     - largest error (deg)
     - at code
     - duty (%)
   * - nominal
     - 82.34
     - 304.5
     - 1.539
     - 2.573
     - 12
     - 49.79
   * - seed 1
     - 81.15
     - 308.1
     - 1.698
     - 3.038
     - 16
     - 48.42
   * - seed 2
     - 81.18
     - 304.3
     - 1.473
     - 3.380
     - 16
     - 52.85
   * - seed 3
     - 76.45
     - 309.0
     - 1.608
     - 2.857
     - 11
     - 50.54
   * - seed 4
     - 82.56
     - 303.9
     - 1.762
     - 3.402
     - 16
     - 50.24
   * - seed 5
     - 80.59
     - 304.5
     - 1.597
     - 2.415
     - 0
     - 49.31

Over the five samples the RMS error is 1.47 to 1.76 deg (sigma 0.11 deg) against the row's 3 deg, and the largest
error 2.41 to 3.40 deg (sigma 0.41 deg) against half a step, 5.625 deg. The duty cycle spreads from 48.4 to 52.9 %,
so seed 2 sits 0.15 % inside the stretch row's 53 %. Three of the five samples have their worst code at 16, the
180 deg code where I alone drives the sum with its sign swapped; that points at the sign steering's mismatch, which
was not looked into further. Five samples say nothing about the tails; the model's sweep is meant for that.

Each transient took 1601 to 1693 s of one thread and each whole run (with its three control-current searches)
1777 to 1928 s, side by side with the others.

The model against the transistors
----------------------------------

The ``model`` bench runs the phase-domain model for the same seeds at tt, so the two can be compared sample by
sample. The model figures below come from one ``signoff sim`` of ``model`` at tt on 2026-12-23 (extracted array, the
other blocks on their schematics, no logic in the block run), the transistor figures from the table above.

.. list-table::
   :header-rows: 1

   * - run
     - model RMS error (deg)
     - transistor RMS error (deg)
     - transistors minus model (deg)
   * - nominal
     - 1.403
     - 1.539
     - 0.136
   * - seed 1
     - 1.466
     - 1.698
     - 0.232
   * - seed 2
     - 1.404
     - 1.473
     - 0.069
   * - seed 3
     - 1.523
     - 1.608
     - 0.085
   * - seed 4
     - 1.557
     - 1.762
     - 0.205
   * - seed 5
     - 1.345
     - 1.597
     - 0.252

The model reads 0.07 to 0.25 deg below the transistors at every seed, and it orders the samples only loosely
(seed 4 is the worst in both, seed 5 the best in the model and the second best in the transistors). Seeds 6 to 8 of the
model gave 1.358, 1.362 and 1.484 deg, and the eight samples a mean plus three sigma of 1.681 deg. The gap is
within the 1 deg of ``model_agreement``. The model leaves out the limiter's AM-PM over the codes and the cells'
interaction through the shared load, and its block run at a 25 ps step instead of 100 ps read 0.11 deg higher at
tt (nominal), closer to the transistors.
