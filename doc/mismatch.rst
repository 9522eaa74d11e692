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
