Mismatch of the whole circuit
=============================

``make rot-mismatch`` runs the 32-code transient of ``rot`` at tt for five fixed-seed mismatch samples
(``studies/mismatch.toml``, seeds 1 to 5) and prints each sample's RMS and largest phase error and its duty cycle,
for the phase-domain model's mismatch sweep to be compared with. The study's configuration includes the project's,
so the same command also runs the nominal transient at tt.

Run: ``make rot-mismatch JOBS=6`` on 2026-12-24, on the circuits and benches of commit c8ee6bd. Weighting array
extracted (capacitance only), every other block on its schematic, the logic as the kit's cell transistors. Six
transients ran side by side on the 8-core machine with two single runs beside them. The nominal run printed the
figures of the CI run of commit c8ee6bd to the last digit. The duty is the code farthest from 50 %, as the
``duty_cycle`` row reads it, with the mean of every measured cycle beside it.

.. list-table::
   :header-rows: 1

   * - run
     - ICTL (uA)
     - RDY after release (ns)
     - RMS error (deg)
     - largest error (deg)
     - at code
     - duty, code farthest from 50 % (%)
     - duty, mean (%)
   * - nominal
     - 82.35
     - 308.3
     - 1.536
     - 2.464
     - 11
     - 49.71 (code 3)
     - 49.83
   * - seed 1
     - 81.16
     - 312.0
     - 1.680
     - 3.483
     - 4
     - 52.03 (code 13)
     - 51.46
   * - seed 2
     - 81.22
     - 307.9
     - 1.737
     - 3.433
     - 15
     - 48.08 (code 18)
     - 48.50
   * - seed 3
     - 76.45
     - 312.8
     - 1.697
     - 3.488
     - 16
     - 48.67 (code 17)
     - 49.19
   * - seed 4
     - 82.58
     - 311.6
     - 1.771
     - 3.038
     - 16
     - 49.03 (code 8)
     - 49.29
   * - seed 5
     - 80.38
     - 305.0
     - 1.566
     - 2.993
     - 12
     - 52.87 (code 18)
     - 52.28

Over the five samples the RMS error is 1.57 to 1.77 deg (sigma 0.08 deg) against the row's 3 deg, and the largest
error 2.99 to 3.49 deg (sigma 0.25 deg) against half a step, 5.625 deg. The worst code's duty spreads from 48.1 to
52.9 %, so seed 5 sits 0.13 % inside the stretch row's 53 %. Two of the five samples have their largest error at
code 16, the 180 deg code where I alone drives the sum with its sign swapped, as three did on the circuits of commit
7a678a6 (the record before this one, whose samples read 1.47 to 1.76 deg RMS and 2.41 to 3.40 deg largest); that
points at the sign steering's mismatch, which was not looked into further. Five samples say nothing about the
tails; the model's sweep is meant for that.

Each transient took 1289 to 1391 s and each whole run (with its control-current search and the model's block run)
1379 to 1475 s, side by side with the others.

The model against the transistors
----------------------------------

``rot`` runs the phase-domain model at the end of each run, from block runs of the same sample at the same control
current, so the two are compared sample by sample. The ``model`` bench's samples 1 to 5 at tt in the CI run of commit
c8ee6bd printed the same model figures.

.. list-table::
   :header-rows: 1

   * - run
     - model RMS error (deg)
     - transistor RMS error (deg)
     - transistors minus model (deg)
   * - nominal
     - 1.394
     - 1.536
     - 0.142
   * - seed 1
     - 1.479
     - 1.680
     - 0.201
   * - seed 2
     - 1.416
     - 1.737
     - 0.321
   * - seed 3
     - 1.477
     - 1.697
     - 0.220
   * - seed 4
     - 1.665
     - 1.771
     - 0.106
   * - seed 5
     - 1.356
     - 1.566
     - 0.210

The model reads 0.11 to 0.32 deg below the transistors at every seed, and it orders the samples only loosely (seed
4 is the worst in both, seed 5 the best in the model and in the transistors, seed 2 the second best in the model and
the second worst in the transistors). Seeds 6 to 8 of the model gave 1.340, 1.360 and 1.447 deg, and the eight
samples a mean plus three sigma of 1.758 deg (CI run of commit c8ee6bd). The gap is within the 1 deg of
``model_agreement``. The model leaves out the limiter's AM-PM over the codes and the cells' interaction through the
shared load, and its block run at a 25 ps step instead of 100 ps read 0.11 deg higher at tt (nominal), closer to the
transistors (a run on the circuits of commit 7a678a6, not repeated here).
