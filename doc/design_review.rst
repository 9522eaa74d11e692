Design review
=============

This table keeps the faults found in the plan before any circuit was drawn (R1 to R13) and the three cases of the
second review of the plan (C1 to C3). Each row gives the failing case, its severity, the fix that is in the design,
and the bench or test that covers it. The last column says whether that bench has run, where and with what result.
Each result names its run: one bench at one corner (``signoff sim``), a study, or the CI run of a named commit. The
weighting array is extracted in every run since it was drawn; the other blocks are schematics. A bench that has not
run covers nothing so far, and its row stays open.

Severity is one of: breaks a row of the specification (*breaks*), leaves a row without margin (*risk*), or corrupts
a measurement (*measurement*).

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 18 22

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
     - Run so far
   * - R1
     - A raw ring tap switches an NMOS pair hard, so the cell currents are nearly square and one summing pole
       leaves 3 to 5 deg rms of interpolation error.
     - breaks
     - Every tap reaches its pair through a cap_mim_m3_1 divider (60 fF over 151 fF, about 3.5:1) with the gate
       biased at VB_IN through res_high_po, so the pair's peak input stays below its overdrive.
     - ``wcell`` prints ``h3_dbc``; ``rot`` rows
     - ``wcell``: -37.7, -36.2 and -39.0 dBc at tt, ss_cold and ff_hot against the -30 dBc budget.
   * - R2
     - A model built from AC weights cannot see the harmonic interpolation error.
     - breaks
     - The model takes each cell's fundamental and 3rd-harmonic phasors at every signed weight from one
       transient block run of the ring, array, decoders and limiter at f_op, and finds the rising crossing of the
       rebuilt sum.
     - ``model_agreement`` (``rot``), ``rms_phase_error_model`` (``model``), ``tests/test_model.py``
     - ``signoff sim`` of ``model`` at tt: 1.40 deg rms against 1.49 deg on the transistors in the CI run of
       b1af72b, and 0.11 to 0.32 deg below the transistors for seeds 1 to 5 on the circuits of commit c8ee6bd
       (``doc/mismatch.rst``).
   * - R3
     - At ss_cold the ring crosses at about 1.0 V, and a cascoded tail under a DC-coupled pair drops out.
     - risk
     - AC coupling sets the pair's gate bias; single long-channel tails (50/0.5) on VBN_W.
     - ``wcell`` prints ``tail_vds_margin_v`` against a 0.25 V target
     - ``wcell``: 86, 58 and 117 mV of margin at tt, ss_cold and ff_hot, after the fix in the note on the array
       tail headroom.
   * - R4
     - A DC-coupled limiter has no common-mode window at ss_cold, and at wake its stack carries nothing.
     - breaks
     - SUM_P and SUM_N are AC-coupled into ``dp_lim`` (150 fF) and re-biased at the stage's own self-bias point
       through res_high_po.
     - ``lstart``; ``function_corners`` and ``rms_phase_error`` at ss_cold
     - ``lstart``: 29.6, 73.1 and 30.9 ns at tt, ss_cold and ff_hot. ``rot`` at all three corners of the first cut, in the README of that revision.
   * - R5
     - A design on the quadrature budget fails about half of the 24-sample sets, and ring tap offsets were left out.
     - breaks
     - Ring pairs and loads are 20/0.15 (3 um2); array pairs 12/0.45 (5.4 um2).
     - ``quad``
     - ``quad``, 24 samples at tt: mean 0.85 deg, sigma 0.60 deg, so -0.99 to 2.69 deg at three sigma. The mean
       is above the 0.5 deg systematic budget.
   * - R6
     - Dumped units see a larger Vds than units on the load, so their share moves from m/15.
     - risk
     - Common-gate units are 4/0.5 fingers.
     - ``wcell`` prints ``gain_err_pct_m*``
     - ``wcell``: largest gain error 0.96, 1.08 and 1.18 % at tt, ss_cold and ff_hot.
   * - R7
     - With 22 units on the load (codes 4, 12, 20, 28) the common-gate units have about 50 mV of headroom at
       ss_cold, and a bench with the Q cell at m = 0 never reaches that load.
     - risk
     - R_L is 0.97 kohm, so the sum's trough at 22 units stays above VDD minus the units' threshold.
     - ``wcell`` runs with the Q cell undriven at m = 7
     - ``wcell`` at all three corners, phase span 0.34 to 0.41 deg. The sums' trough at 22 units is not printed
       on its own yet.
   * - R8
     - A stacked cascoded diode leaves a host source on 1.62 V no compliance at 200 uA.
     - breaks
     - Each current pin is one Vgs above VSS, a low-voltage cascode biased from its own diode. Benches feed the
       pins from a PMOS mirror output on VDD.
     - ``tune`` prints ``v_ictl_hi_v``
     - ``tune``: V(ICTL) at 200 uA is 0.74, 0.75 and 0.72 V at tt, ss_cold and ff_hot (-20 C). The ring tails
       keep only 0.16 V at ss_cold against the 0.25 V budget (pending, ``ring_tail_headroom``).
   * - R9
     - In sleep the eight ring nodes sit at one voltage, and noiseless devices may never start.
     - risk
     - A 10 fF cap_mim_m3_1 from PD into P1 and an equal one from N1 to VSS kick the ring at release.
     - ``wake`` prints ``t_ring_ns``
     - ``wake``: the ring starts 1.12, 1.87 and 0.88 ns after release at tt, ss_cold and ff_hot.
   * - R10
     - A large gate line discharged in sleep recharges slowly through a 20 uA pin.
     - risk
     - VBN_R and VBN_W are the pins' own gate lines and are never discharged; the array sleeps by parking VB_IN
       low.
     - ``wake`` prints ``t_bias_ns``
     - ``wake``: VBN_W settles within 1 % 59, 66 and 52 ns after release at tt, ss_cold and ff_hot; the wake-up
       rows are met with 372 to 390 ns.
   * - R11
     - PH moving near a sampling edge can load 0 or 31 for a cycle while RDY is high.
     - breaks
     - PH is sampled on falling edges and loaded only when two successive samples agree.
     - ``logic`` (row ``logic_bench``), case ``ph_at_edge``
     - ``signoff sim`` of ``logic``: every bit of PH moved 5 ps before or after the falling edge, all 32 masks on
       the changes 15 to 16, 0 to 31, 7 to 8 and 23 to 24, on the RTL and on the mapped netlist. No mixed code
       reached the weights (0 failures).
   * - R12
     - A phase taken as an angle falls with code while the delay rises, and codes past 360 deg swing an unwrapped
       offset fit.
     - measurement
     - Every phase is a delay, errors are wrapped to +-180 deg before a circular-mean offset is removed. The model
       gives the crossing's delay after the I tap with Q delayed by 90 deg plus the measured skew, and its errors
       go through the same wrap and offset.
     - ``tests/test_phase.py``, the case whose offset carries codes past 360 deg; ``tests/test_model.py``, the
       skew of either sign and the codes whose delays pass 360 deg
     - Both pass.
   * - R13
     - The benches as planned would need 36 to 43 min of CI on 8 cores.
     - risk
     - ``quad`` runs without the logic; the f_op search runs on bias, ring, array and limiter alone; the transients
       take their step from ngspice's error control.
     - CI wall time printed by ``.ci/run``
     - First cut: one ``rot`` run took about 15 min of one thread at tt, above the 12 min budget. With the
       extracted array and the rebuilt limiter, CI of commit 645a6be: 1641 s at tt, and the whole CI 2959 s. With
       the array's fingers merged, CI of commit d31df0c: 1249 s at tt, and the whole CI 2142 s (pending,
       ``rot_cpu_time`` and ``ci_wall_time``; see R20).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 18 22

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
     - Run so far
   * - C1
     - No bench runs the output above 250 MHz, so a limiter that drops pulses near 300 MHz would pass every row.
     - breaks
     - A bench of the project's own, ``fmax``, runs the whole circuit at 300 MHz into the tree load with codes 0
       and 4. Row ``top_frequency_pulses`` requires one full-swing OUT pulse per I-tap cycle in each code's settled
       window.
     - ``fmax``, every corner
     - First cut: 0 missed cycles at tt and ff_hot, but 5 at ss_cold, where OUT stopped for five cycles right
       after the code stepped from 0 to 4 (see the note on the output lost after a code step). After the split
       dump and the rebuilt limiter, CI of commit 645a6be: 0 at every corner. Met.
   * - C2
     - A PH change during the wake hold can cut the first OUT pulse short and clock the counter with a runt.
     - breaks
     - ``dp_ctrl`` loads PH once, before the count starts, and holds the register until two cycles after EN rises.
     - ``fmax`` swaps PH between 0 and 16 every 5 cycles through the hold. Rows ``top_frequency_first_pulse``
       (first high time at least 0.9 of the median) and ``top_frequency_hold`` (at least 64 I-tap cycles from
       release to RDY).
     - ``fmax``: first pulse 0.963, 0.941 and 0.972 of the median, and 78, 93 and 77 cycles of hold, at tt,
       ss_cold and ff_hot. Fixed.
   * - C3
     - EN leaves a falling-edge flop and has half a period to reach the output NAND; at 300 MHz and ss_cold it can
       arrive after CLK_INT rises and cut the first pulse.
     - breaks
     - EN leaves the count's rising-edge flop and ``dp_lim`` holds it in a latch that is open while the NAND's clock
       is low, so EN has a whole period and the NAND still opens in a low phase. ``fmax`` releases at 300 MHz at
       every corner, so ``top_frequency_first_pulse`` sees a late EN on transistors. The logic's flow sets EN's
       output delay against the next CLK_INT rise: the latch (0.30 ns) and the lead of the NAND's clock over
       CLK_INT (0.16 ns).
     - ``fmax`` at ss_cold; ``flow`` (row ``flow_setup_slack``); ``logic`` (case ``en_low_phase``)
     - With EN from the falling-edge flop, ``fmax`` at ss_cold released without a cut pulse (1.003 in the CI run
       of b1af72b) on the unrouted cells, but ``flow`` at ss_n40C_1v60 missed the budget by 0.688 ns. With the
       rising-edge launch and the latch, ``flow`` gives 0.67 ns of slack on EN and 0.201 ns on the worst endpoint
       (``doc/failures/logic_flow_slow_corner.rst``). Fixed.

Review of the first cut
-----------------------

The first cut was read block by block and its CI was run on a clean clone. R14 to R16 and R20 come from its runs,
R17 to R19 from the review of the change that followed (split dump, replica-biased restoring inverter, a frequency
window in ``quad``), and R21 and R22 from a trial of the split dump on a copy of the first cut.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 18 22

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
     - Run so far
   * - R14
     - At ss_cold a code step moves the sums' common mode by about 0.12 V, because the dump sends unused current
       to VDD. The limiter passes the step: five lost output cycles after a step from 0 to 4 at 300 MHz, and
       3.93 deg rms at 250 MHz.
     - breaks
     - Each dump device is two halves, one into SUM_P and one into SUM_N, so every sum carries half of both tails
       at every code. C_L gave up 70 fF to the dump drains, and 190 fF more once the drawn wiring was known
       (220 fF now).
     - ``fmax`` prints ``cm_step_mv``; ``fmax`` and ``rot`` at ss_cold
     - ``wcell`` on the schematic after the split: phase turn 1.17, 1.35 and 0.98 deg at tt, ss_cold and
       ff_hot (0.38 to 0.41 deg before). Every unit now sits on the sums, and the output conductance of the
       units shared between SUM_P and SUM_N is largest at low m, so the turn grows with m. The rows that mix
       both cells see less of it. ``fmax`` prints the sums' common-mode step at a code change: 2.8 mV at tt and 7.1 mV at
       ss_cold.
   * - R15
     - The restoring inverter's input is biased at the stage's self-bias point, not at its own threshold, so the
       duty is 47.2, 44.1 and 37.3 % at tt, ss_cold and ff_hot.
     - risk (stretch row)
     - The restoring inverter's coupled input is biased from a shorted replica that repeats it finger for finger,
       parked at VDD with its nfet path open in sleep. CLK_INT reaches the logic's clock pins through a
       two-inverter buffer of its own, and the NAND and the driver are sized for equal rise and fall.
     - ``rot`` prints ``duty_pct``; ``lamp`` prints the duty of the limiter alone; ``pd`` at ff_hot
     - CI of commit 645a6be: ``lamp`` duty of OUT 49.8, 49.5 and 50.3 % at tt, ss_cold and ff_hot; ``rot`` 49.8,
       49.3 and 50.4 %; ``pd`` at ff_hot 0.0545 uA, so the replica costs nothing measurable asleep. Met.
   * - R16
     - ``quad`` and ``pd`` carry a fixed control current from an earlier search, so a circuit change moves their
       frequency unseen.
     - measurement
     - ``quad`` prints ``f_itap_mhz`` and stops with an error when the I tap is more than 6 % from f_op.
     - ``quad``
     - The CI run of this revision stopped three samples on the window, because the bench's fixed current had
       been searched with the array's schematic (see the note on the quadrature bench). Mended, run on two
       samples (252.5 and 252.9 MHz), not yet on 24.
   * - R17
     - A 2 % window for R16 would fail most 24-sample sets on control-current mismatch alone.
     - measurement
     - The window is 6 %, above four sigma of that mismatch. The figure itself does not need it, because both codes
       share one transient.
     - ``quad``, 24 samples
     - The CI run of commit ec9adcf stopped three samples on the window, because the bench's fixed current had
       been searched with the array's schematic. Mended; one ``signoff sim`` of ``quad`` at tt on 2026-12-23 (24
       samples, extracted array): every I-tap frequency within the window, 239.7 to 264.9 MHz, sigma 2.6 %.
   * - R18
     - With the split dump a cell at m = 0 still drives both sums through its dump halves, and their mismatch
       leaks its own signal into the quadrature figure.
     - risk
     - The dump halves are built from the steered units' 4/0.5 fingers (bit 0: one 2/0.5 finger a half), so they
       match as the units do.
     - ``quad``, 24 samples
     - One ``signoff sim`` of ``quad`` at tt on 2026-12-23 (24 samples, extracted array): -1.37 to 2.13 deg,
       sigma 0.90 deg, -2.35 to 3.06 deg as mean -+ 3 sigma against -4 to 4 deg. Met.
   * - R19
     - With the full current in R_L the sums fall about twice as far at wake, through the limiter's input coupling.
     - risk
     - None in the plan. ``lstart`` is run again at ss_cold.
     - ``lstart`` at ss_cold
     - ``lstart`` with the rebuilt limiter: 30.8, 40.3 and 23.0 ns at tt, ss_cold and ff_hot (73.1 ns at
       ss_cold in the first cut).
   * - R20
     - The first cut's CI took 23.8 min on 8 cores before faults, the extracted array and the model's block runs.
     - risk
     - ``.option klu`` in every transient deck (not in ``.noise`` decks), the 32-code sweep starting near RDY,
       ``quad``'s windows cut to what settling needs, the wake, power and lstart transients cut to what their rows need, ``.ci/run`` prints its slowest runs.
     - CI wall time and the slowest runs printed by ``.ci/run``
     - Not met. CI of commit d31df0c on a clean clone, quiet 8-core machine: 2142 s (36 min), exit 0, after the
       array's fingers were merged and the search left out the decoders (3631 to 3827 s before); the 32-code
       benches 1139 to 1271 s, ``fmax`` 711 to 808 s starting 1126 s in. Four attempts and the bound in
       ``doc/failures/ci_time.rst``; pending (``ci_wall_time``, ``rot_cpu_time``).
   * - R21
     - The limiter's delay follows its input's amplitude: about 0.7 deg per % at ss_cold against a budget of
       0.27 deg over +-4 %, so codes with less amplitude come out late (6.64 deg worst in the trial).
     - breaks
     - An nfet pre-amplifier on VB_IN and VBN_W (gates coupled from the sums and biased like the array's pairs)
       and an nfet limiting stage drive the complementary stage's nfet half, which now has a tail of its own on
       VBN_W. The pfet half stays AC-coupled and biased at the self-bias point, so the block is still a
       self-biased complementary limiter, and both halves run in strong inversion at 1.62 V and -20 C.
     - ``lamp`` (a row of the project's own, ``limiter_am_pm``, at most 0.27 deg over +-4 % at f_op);
       ``rot`` at ss_cold
     - Split dump alone, first-cut limiter, extracted array (``rot``, this revision before the limiter change):
       2.63 deg rms and 6.37 deg worst (code 5) at ss_cold, 1.69 and 2.84 deg at tt. With the rebuilt limiter: ``lamp`` 0.093, 0.211 and 0.002 deg at tt, ss_cold and ff_hot (first cut
       on the same bench 1.75, 5.60 and 3.71 deg); ``lloop`` 70.9, 69.1 and 76.0 deg; ``rot`` at ss_cold
       1.80 deg rms and 2.69 deg worst. CI of commit 645a6be, ``lamp`` driven from the ring at its corner:
       0.097, 0.225 and 0.003 deg; ``rot`` 1.54, 1.80 and 1.26 deg rms, 2.57, 2.72 and 2.12 deg worst at tt,
       ss_cold and ff_hot. Met.
   * - R22
     - After a 180 deg code change at 300 MHz and ss_cold OUT stopped for 2 to 4 cycles, and no row counted it.
     - breaks
     - The limiter repair of R21.
     - ``fmax``: row ``code_change_cycles_lost`` (none, every corner) over changes of one step, 90 deg and
       180 deg both ways; ``settle_ns`` printed
     - CI of commit 645a6be: no cycle lost at any corner; the sums' common mode moves 2.8, 7.1 and 1.4 mV at
       tt, ss_cold and ff_hot; the slowest change settles within 1 deg in 38.6 ns at tt and 32.9 ns at ff_hot. Met.

Review of the limiter change
----------------------------

A pre-amplifier ahead of the first cut's complementary stage was proposed for R21 and reviewed, before it was built,
from the specification and the revised plan by hand calculation and 21 short ngspice runs of the block on copies.
The review found the pre-amplifier linear (0.05 deg over +-4 %), with tail headroom at ss_cold, 43 pA asleep at
ff_hot, 71 to 80 deg of loop margin and a faster start from sleep, and reported these faults.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 18 22

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
     - Run so far
   * - L1
     - ss_cold, sums at 104 mV a side +-4 %: with the pre-amplifier the delay still moves 3.24 deg. The starved
       complementary stage keeps 1.3 to 1.4 deg even at two and four times the drive, so more gain ahead of it
       cannot remove it.
     - breaks
     - The change's own fallback: the nfet half of the complementary stage is driven dc-coupled from an nfet
       limiting stage on a tail of its own, so it no longer shares a gate level with the pfet half.
     - ``lamp`` at ss_cold; ``rot`` at ss_cold
     - ``lamp`` at ss_cold: 0.211 deg, with the stage's own part 0.22 deg printed apart. ``rot`` at
       ss_cold: 2.69 deg worst.
   * - L2
     - tt and ff_hot: the remaining 0.74 and 0.82 deg come from the restoring inverter's slicing offset, which the
       pre-amplifier does not touch.
     - risk
     - The replica-biased restoring inverter (R15) is built in the same change.
     - ``lamp`` at tt and ff_hot
     - ``lamp``: 0.093 deg at tt and 0.002 deg at ff_hot.
   * - L3
     - The proposal's gain (3 to 4) and the stage's input (330 mV a side) left out both coupling losses. The
       gain is 3.0, 2.5 and 2.0 at ss_cold, tt and ff_hot, and the stage gets 176, 126 and 92 mV a side.
     - measurement
     - The figures of the built design replace them.
     - ``lamp`` prints the sums' amplitude
     - ``lamp``: pre-amplifier output 205, 332 and 115 mV a side at tt, ss_cold and ff_hot.
   * - L4
     - Without the logic no cycle was lost after 180 deg changes at 325 MHz, but the phase was still 11 deg off
       55 ns after the change, so a short settling window reads a false settling time.
     - measurement
     - ``fmax`` holds each code long enough to settle, or says that it had not settled.
     - ``fmax`` at every corner, with the logic
     - ``fmax`` holds the 90 and 180 deg codes 150 ns. CI of commit 645a6be: the slowest change settled within
       1 deg in 38.6 ns at tt and 32.9 ns at ff_hot; at ss_cold the edges of two changes scatter by up to 1.13 deg
       about a steady phase, so ``fmax`` says it cannot tell, and the other changes settled in 13.0 to 116.6 ns.

Review of the work beyond the specification
-------------------------------------------

The third review read the CI run of commit d31df0c as an integrator would and recomputed its phase errors from the
raw waveforms (R23 to R31 and R37). R32 to R36 come from a reading of the plan for the simulation cost, the drawn
core and the delay-locked variant. Rows that a later issue takes name it; the delay-locked variant is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 18 22

   * - #
     - Failing case
     - Severity
     - Fix in the design
     - Covering test or run
     - Run so far
   * - R23
     - At the crossing ff_hot_highrc the weighting cell's phase turn is 2.01 deg against 2 deg, because the units
       shared between SUM_P and SUM_N move the load's pole with the gain code.
     - risk
     - Longer common-gate units or a cascode, then a redrawn array. Taken by the margin issue.
     - ``wcell`` at ff_hot_highrc (``make crossings``)
     - ``doc/crossings.rst``, rerun on this revision's circuits. Open (``crossing_wcell_phase_turn``).
   * - R24
     - At the crossing ss_cold_lowrc the array's tail Vds margin is -11 mV, because VB_IN is a fixed drop across a
       poly resistor.
     - risk
     - VB_IN from a replica of a pair and its tail. Taken by the margin issue.
     - ``wcell`` at ss_cold_lowrc prints the tail margin
     - ``doc/crossings.rst``. Open (``array_tail_headroom_crossing``).
   * - R25
     - The duty figure was the mean over the 32 codes, so one code could sit further from 50 % unseen.
     - measurement
     - ``rot`` prints the duty of the code farthest from 50 % as ``duty_pct``, with ``duty_mean_pct`` and
       ``duty_worst_code`` beside it. ``make rot-mismatch`` prints each sample's three duty figures.
     - ``rot`` at every corner; ``make rot-mismatch``
     - ``diophase.phase`` on the ``rot.dat`` of the CI run of commit 7750253: 49.71, 48.92 and 50.68 % at tt,
       ss_cold and ff_hot (codes 3, 20 and 29) against means of 49.83, 49.21 and 50.44 %. Within 47 to 53 %.
       ``make rot-mismatch`` on the circuits of commit c8ee6bd: 48.1 to 52.9 % over seeds 1 to 5
       (``doc/mismatch.rst``).
   * - R26
     - The jitter estimate covered one ring stage at f_slow only.
     - measurement
     - ``jitter`` adds the array's and the limiter's noise at their crossings to the ring's, root-sum-square, at
       f_slow and f_op, and its log names the parts. Meeting 3 ps is the margin issue's.
     - ``jitter`` at every corner
     - One ``signoff sim`` of ``jitter`` at each corner on this revision: 5.47, 4.19 and 7.58 ps at tt, ss_cold
       and ff_hot (ring 2.59, 2.41 and 3.25 ps of it at f_slow). The stretch row is missed at every corner
       (``stretch_period_jitter``).
   * - R27
     - The 32-code error is a pattern of four cycles over the codes from a third harmonic common to the I and Q
       drive (-28.2 dBc at the sum with the ring's drive).
     - risk
     - Taken by the margin issue.
     - ``rot`` at every corner; the model's ``model_h3_dbc``
     - Open (``sum_third_harmonic``).
   * - R28
     - The 32-code proof runs at f_op only.
     - risk
     - A make target at 200 and 300 MHz at the three corners. Taken by the margin issue.
     - The band-edge record
     - Not built.
   * - R29
     - The CI's one-thread sum (12188 s in the CI of d31df0c) would not fit a 2-core machine once more blocks are
       drawn.
     - risk
     - ``.ci/run`` prints the sum of its runs' one-thread seconds beside its wall time. The logic runs as an
       Icarus co-simulation where it only loads codes (R34, R36).
     - ``.ci/run``
     - ``.ci/run`` prints the sum, each run counted once. 13518 s in the CI run of commit c8ee6bd after three
       recorded attempts (``doc/failures/ci_time.rst``). Open (``ci_cpu_budget``).
   * - R30
     - The datasheet had wrong sources and labels and lacked items an integrator needs.
     - measurement
     - Each figure of ``doc/datasheet.rst`` names its run, and the missing items are added.
     - The datasheet read against its runs
     - See the datasheet.
   * - R31
     - At a code change OUT can give one narrow pulse or one pulse more or less, and no document said so.
     - measurement
     - ``fmax`` prints the shortest OUT high and low time, the lowest peak and the highest trough in the hold
       after each change. The datasheet says that a phase change gives one irregular cycle, so codes are changed
       between exposures.
     - ``fmax`` at every corner
     - ``diophase.change`` on the ``fmax.dat`` of the CI run of commit 7750253: shortest high time 0.806, 0.367
       and 1.146 ns at tt, ss_cold and ff_hot, the narrow pulse at ss_cold peaking at 90.7 % of the supply.
   * - R32
     - The delay-locked variant's detector locks at (1 - d) T for a reference of duty d.
     - breaks
     - A detector that compares both edge pairs, and a duty corrector ahead of the line.
     - The variant's lock and 32-code runs at 40 and 60 % duty
     - Not built (the variant's issue).
   * - R33
     - The variant's lock indicator never fires when the pump currents differ by 5 %.
     - breaks
     - A threshold at the reset path plus 5 % of a period, timed in ``dp_pfd``.
     - The variant's wake-up with the pump's mismatch
     - Not built (the variant's issue).
   * - R34
     - Co-simulating the logic where it only loads codes leaves about 8800 s against 6000.
     - risk
     - The budget set from a measured speed-up; each later block and mode states its cost before it is built.
     - ``.ci/run``'s printed sum
     - See ``doc/events.rst`` and ``doc/failures/ci_time.rst``.
   * - R35
     - When REF stops while the variant is locked, it can relock at 1.5 periods with RDY still high.
     - breaks
     - A REF-loss detector with its own time base that clears EN and RDY and reruns the start-up.
     - The variant with REF stopped for 1 us
     - Not built (the variant's issue).
   * - R36
     - The co-simulated logic has one timing and one edge rate, while the kit cells are slower at ss.
     - risk
     - The bridges take each corner's clock-to-Q delay and edges from its Liberty file. The comparison with the
       transistor logic is recorded at every corner, and a corner where it differs keeps the transistor logic.
     - ``make events-comparison``
     - See ``doc/events.rst``.
   * - R37
     - The model's mismatch sweep prints the RMS error only, not each sample's worst code.
     - risk
     - Taken by the margin issue.
     - ``model`` at every corner
     - Not built.
