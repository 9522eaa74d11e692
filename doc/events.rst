The logic as events
===================

In the 32-code transient (``rot``) and in the code changes of ``fmax`` the logic only loads codes, and no row
judges it there. At the corners where it matches the transistor logic it runs as an event-driven co-simulation of
the same mapped netlist, which takes about a fifth of the transient's time. So far that holds for the code changes
of ``fmax`` at tt and ff_hot. Everywhere else, and in every bench whose rows judge the logic (``wake``, ``pd``,
``power``, ``lstart`` and the hold and first pulse of ``fmax``), the logic stays on the kit cells' transistors.

Model
-----

``make logic`` compiles ``build/dp_ctrl.v``, the netlist mapped on sky130_fd_sc_hd, with the kit's functional cell
models into an Icarus image behind a wrapper of scalar ports (``benches/lib/dp_ctrl_events.sv``), and
``scripts/ctrl_events.tcl`` writes the subcircuit ``dp_ctrl_events`` for three Liberty corners from the Liberty
files. ngspice runs the image through ``d_cosim``. ngspice lowercases the strings of a model line, so the
subcircuit names the image by its file name alone and each run copies it into its own folder: with an absolute path,
a CI run in a clone under ``/tmp/tmp.`` and capitals found no image, and ``fmax`` failed at tt and ff_hot.

.. list-table::
   :header-rows: 1

   * - Part
     - tt_025C_1v80
     - ss_n40C_1v60
     - ff_100C_1v95
   * - CLK_INT load (the clock pins' capacitance)
     - 68 fF
     - 59 fF
     - 74 fF
   * - Outputs' delay after CLK_INT falls (dfrtn_1 clock to Q)
     - 0.39 ns
     - 0.81 ns
     - 0.26 ns

The inputs pass a threshold at half the supply with a tenth of the supply of hysteresis either side, because
CLK_INT rests near mid-supply while the limiter starts and a plain threshold passed unknown states (at ff_hot the
count then ended after 91 ns and the codes stuck). The outputs leave through bridges with the register's edges at
the corner. ``bench::macro`` builds ``dp_top_events`` from ``dp_core`` and this subcircuit, and ``rot`` and ``fmax``
pick the logic by process (``bench::code_logic``).

Comparison
----------

``make events-comparison`` runs ``studies/events.toml`` at tt, ss_cold and ff_hot, one worker a run: ``rot`` with
either logic at the sign-off's largest step (100 ps), at 20 ps and at 10 ps, and the code changes of ``fmax`` with
either logic on the same deck, then prints the agreement (``diophase.agreement``). The comparison asks for every
code's phase within 0.1 deg and the same cycles lost and pulses counted. Every figure below is from ``signoff sim``
runs of that study on 2026-12-24 on this revision's circuits (extracted array, every other block on its schematic),
except the transistor runs at 100 ps, which are the CI run of commit 7750253 on the same circuits and decks. The 10 ps
pair was not run at ss_cold.

Each code's phase, events less transistors, in degrees:

.. list-table::
   :header-rows: 1

   * - Step
     - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 100 ps
     - largest difference
     - 0.589
     - 0.951
     - 0.639
   * - 100 ps
     - mean difference
     - -0.144
     - -0.222
     - -0.312
   * - 20 ps
     - largest difference
     - 0.110
     - 0.836
     - 0.149
   * - 20 ps
     - mean difference
     - 0.004
     - 0.133
     - -0.098
   * - 20 ps
     - RMS about the mean
     - 0.053
     - 0.377
     - 0.023
   * - 10 ps
     - largest difference
     - 0.178
     - not run
     - 0.109
   * - 10 ps
     - mean difference
     - 0.064
     - not run
     - 0.024

At 100 ps the difference is mostly the step's own error. The transistor run at 100 ps lies up to 0.648, 0.803 and
0.457 deg from the one at 20 ps at tt, ss_cold and ff_hot, and the co-simulated run at 100 ps up to 0.217, 0.860
and 0.396 deg from the transistor run at 20 ps. With the logic's 1551 transistors out of the matrix the step
control no longer follows their edges, so the co-simulated run also scatters less: after the code changes at 300 MHz
its output edges scatter by at most 0.07 deg about the settled phase, against up to 1.0 deg with the transistor
logic.

At 20 ps the two logics agree at tt within the runs' scatter (RMS 0.053 deg, with no pattern over the codes), and
at ff_hot every code is shifted by about 0.1 deg with a scatter of 0.023 deg about that shift. At ss_cold they
differ by a pattern that repeats every eight codes, -0.59 deg at codes 3, 11, 19 and 27 and up to +0.84 deg at
codes 5 to 7 and their repeats, so the co-simulation misses a code-dependent effect of the transistor logic at the
slow corner. Its cause has not been isolated.

The fine runs are not converged to 0.1 deg themselves. Between 20 and 10 ps each code moves by up to 0.199 deg with
the transistor logic and 0.177 deg with the events at tt, and by 0.096 and 0.102 deg at ff_hot. At 10 ps the two
logics still lie up to 0.178 deg apart at tt and 0.109 deg at ff_hot, so the comparison does not show every code
within 0.1 deg at any corner, and ``rot`` keeps the transistor logic at all three. Against the transistor run at
10 ps, the co-simulated run at the sign-off's step lies within 0.232 and 0.328 deg at tt and ff_hot, and the
transistor run at that step, which the sign-off uses, within 0.765 and 0.508 deg.

RDY rose within 0.6 ns of the transistor run at 20 ps at every corner (308.21 against 307.95 ns at tt, 318.09
against 317.53 ns at ss_cold, 300.95 against 300.78 ns at ff_hot).

The code changes of ``fmax``, each logic on the same deck at 100 ps, lost the same cycles at tt and ff_hot, where no
change lost or gained a pulse. At ss_cold the transistor logic gained one pulse at each 180 deg change (the narrow
pulse of the datasheet) and the co-simulated logic none, as R36 warned: which output edge the new weights first act
on depends on the register's timing at the slow corner.

Decision
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - ``rot``
     - transistors
     - transistors
     - transistors
   * - ``fmax``, code changes
     - events, a run of its own
     - transistors, in one run with the hold
     - events, a run of its own

With the co-simulated logic the 32-code transient took 297 to 309 s of one thread at the three corners on a
machine with eight other runs, against 1374 to 1514 s with the transistor logic in the CI run of commit 7750253, and
the code changes' run 247 to 337 s against 1218 s on the transistor logic at tt.
