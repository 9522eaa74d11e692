Mismatch of the whole circuit
=============================

``make rot-mismatch`` runs the 32-code transient of ``rot`` at tt for five fixed-seed mismatch samples
(``studies/mismatch.toml``) and prints each sample's RMS and largest phase error, for the phase-domain model's
mismatch sweep to be compared with.

No sample has a figure yet. The study was started twice on this revision. In the first run all five transients
were stopped by the bench's 40 minute limit, because the machine was shared with the CI run and other benches
(each transient had reached about 1.56 us of its 1.66 us). The second run was stopped by hand to free the cores
for the CI run. On a quiet machine one transient takes about 20 minutes of one thread, so the study needs about
20 minutes of wall time on six cores. The record stands in ``signoff/pending`` until it is run.
