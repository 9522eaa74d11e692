Crossings of the specification's ranges
=======================================

Each block's shortest bench was run once, outside CI, at three corners that the specification's ranges allow but
that CI does not run: fast devices hot at the low supply, and the passives against the transistors. The corners
are defined in ``studies/crossings.toml``. Every figure below comes from one ``signoff sim`` run made by
``make crossings JOBS=2`` on a copy of commit 7750253 (2026-12-24), with the drawn array extracted (capacitance
only) and every other block on its schematic. The 15 runs took 2083 s of one thread in all, and ``wake`` took 406
to 427 s of it at each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - R and C
   * - ff_hot_lowv
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_lowrc
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ff_hot_highrc
     - ff
     - 1.98 V
     - 85 C
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Limit
     - ff_hot_lowv
     - ss_cold_lowrc
     - ff_hot_highrc
   * - ``tune``: tuning_low, highest of -20 and 85 C (MHz)
     - at most 200
     - 109.0
     - 61.8
     - 110.7
   * - ``tune``: tuning_high, lowest of -20 and 85 C (MHz)
     - at least 300
     - 600.9
     - 385.5
     - 583.1
   * - ``tune``: ring tail Vds at 200 uA, -20 C (V)
     - budget 0.25
     - **0.227**
     - **0.173**
     - 0.538
   * - ``wcell``: wcell_phase_turn (deg)
     - at most 2
     - 1.19
     - 0.83
     - **2.01**
   * - ``wcell``: largest gain error (%)
     -
     - 1.36
     - 0.92
     - 1.46
   * - ``wcell``: 3rd harmonic at the sum (dBc)
     - budget -30
     - -39.6
     - -35.6
     - -39.2
   * - ``wcell``: array tail Vds margin over 0.25 V (mV)
     -
     - 38
     - **-11**
     - 203
   * - ``lloop``: limiter_loop_margin (deg)
     - at least 45
     - 75.5
     - 72.5
     - 75.0
   * - ``lstart``: limiter_startup (ns)
     - at most 100
     - 25.7
     - 35.1
     - 29.8
   * - ``wake``: wakeup_time (ns)
     - at most 1000
     - 376.9
     - 384.8
     - 379.1

Findings
--------

Every block works at the three crossings. Two figures miss:

- At ff_hot_highrc the weighting cell turns 2.01 deg across gain codes 3 to 15, just over the row's 2 deg. With
  the split dump every unit drains into the sums, and the units whose current is shared between SUM_P and SUM_N
  add an output conductance that is largest at low gain codes, so the load's pole moves with the code. High R
  makes the load's own conductance smaller and the shift larger. The case stands in ``signoff/pending``. A longer
  common-gate unit, which raises its output resistance, is the mend to try.
- At ss_cold_lowrc the array's tails keep 11 mV less than the 0.25 V budget, because VB_IN takes its 0.35 V from a
  poly resistor. The cell still meets its rows there. The case stands in ``signoff/pending``.

The ring's tail Vds at 200 uA and -20 C stays below the architecture's 0.25 V budget at ss_cold (0.16 V, see the
pending list), at ss_cold_lowrc (0.17 V) and at ff_hot_lowv (0.23 V). Both crossings still hold tuning_high, with
385.5 and 600.9 MHz.
