Diophase datasheet
==================

Diophase is a hard macro on SKY130 that supplies the pixel demodulation clock of an indirect time-of-flight image
sensor. Its output runs at 200 to 300 MHz and can be placed at any of 32 phases 11.25 deg apart. A power-gated
quadrature ring oscillator provides the I and Q taps, two Gilbert-cell weighting cells weight them by the cosine and
the sine of the wanted phase and sum their currents into one shared load, and a self-biased limiter turns the sum
into a CMOS clock. The macro sleeps between frames, and a wake-up sequencer holds the output low until the ring has
run 64 cycles.

Function
--------

The phase is set by Cartesian interpolation. For code PH the I cell carries the weight 15 cos(PH x 11.25 deg) and
the Q cell 15 sin(PH x 11.25 deg), both rounded to integers, so the sum of the two cell currents is a sine whose
phase follows the code. Each input pair of the weighting array keeps a fixed operating point. Its current is steered
by binary-weighted common-gate units (1, 2, 4 and 8 units from each drain) into SUM_P, into SUM_N or into a dump,
and exactly one device of each group is on. The dump is split into two halves, one draining into each sum, so the
signal of a dumped unit cancels while its current still flows in the load. Every sum therefore carries half of both
tails at every code, and the load sees the same DC current, admittance and common mode whatever the code. A code
change moves only the differential signal, and a weight changes amplitude without turning phase.

::

    ICTL   IREF            PD                                              PH[4:0]
      |      |              |                                                 |
    +-v------v-+  VBN_R  +--v------+  P0..N3  +------------------+  SUM   +----------+  OUT
    | dp_bias  |-------->| dp_ring |--------->| dp_warray        |------->| dp_lim   |-----> tree
    |          |-------------------------------> (weights from   |        |          |
    |          |--------------------------------------------------------->|          |
    +----------+ VBN_W, VB_IN                 |  dp_wdec x2)     |        +----+-----+
                                              +--------^---------+       CLK_INT ^ EN
                                                       | GI, GQ              |   |
                                              +--------+---------------------v---+--+
                                              | dp_ctrl: reset sync, PH register,   |--> RDY
                                              | 64-cycle hold, sign-magnitude table |
                                              +-------------------------------------+

``dp_bias``
    Each current pin feeds a diode-connected NMOS through a low-voltage cascode, so the pin sits one NMOS Vgs
    above VSS. Cascoded mirrors behind the pins make VBN_R for the ring tails (from ICTL, each ring tail 1.25 times
    the pin current), VBN_W for the input-pair and limiter tails (from IREF), and VB_IN, the gate bias of the input
    pairs (a 100 uA branch). VBN_R and VBN_W are the pins' own gate lines and stay charged in sleep, while VB_IN is
    parked low, which stops the array tails.

``dp_ring``
    The ring has four differential current-starved stages with symmetric loads (a diode and a PMOS biased from a
    replica half stage), and the last stage is crossed into the first. Stage k lags stage 0 by k x 45 deg. Stage 0
    is the I tap and stage 2 the Q tap. A 10 fF capacitor from PD into one output of stage 1, balanced by an equal
    one on its partner, kicks the ring out of its balanced state at release.

``dp_warray`` and ``dp_wdec``
    The array has four identical input pairs with 500 uA tails on VBN_W. The I pair is driven from stage 0, the Q
    pair from stage 2, and two dummy pairs on stages 1 and 3 drain into VDD so that every stage carries the same
    load. Each tap reaches its pair through a capacitive divider of about 3.9:1 with the gate biased at VB_IN, so
    the pair sees a small, linear input. The sums have a shared load of about 0.97 kohm and 220 fF on each side.
    Each cell has a static sign-magnitude decoder (``dp_wdec``) that drives the steering gates, and PD forces every
    group into the dump.

``dp_lim``
    The sums are AC-coupled into an NMOS pre-amplifier and an NMOS limiting stage on VBN_W. These drive the NMOS
    half of a self-biased complementary differential stage, whose PMOS half is AC-coupled and biased at the stage's
    own self-bias point. A restoring inverter, biased at its own threshold from a shorted replica, slices the
    stage's output. Its output feeds a two-inverter buffer to the logic (CLK_INT) and a NAND followed by a
    tapered inverter driver into the tree. The NAND's other input is EN held in a latch that is open while the
    inverter's output is low, so the NAND opens and closes only in a low phase of its own clock.

``dp_ctrl``
    The logic is SystemVerilog (``rtl/dp_ctrl.sv``), mapped onto sky130_fd_sc_hd cells and clocked from CLK_INT.
    It contains the reset synchroniser, the PH sampler and register, the 64-cycle wake hold and the quadrant
    decoder that gives the sign and magnitude of each cell. EN leaves the counter's rising-edge flop, and RDY
    rises on the falling edge after it, when the limiter's latch passes EN.

Pins
----

The macro is the subcircuit ``dp_top`` in ``circuits/dp_top.spice`` with the ports VDD VSS ICTL IREF PD PH4 PH3 PH2
PH1 PH0 OUT RDY, in that order.

.. list-table::
   :header-rows: 1
   :widths: 12 12 30 46

   * - Pin
     - Direction
     - Level or range
     - Function
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - supply of every block and of the logic
   * - VSS
     - supply
     - 0 V
     - ground
   * - ICTL
     - current in
     - 20 to 200 uA into the pin, pin one NMOS Vgs above VSS
     - ring tuning current, which sets the output frequency
   * - IREF
     - current in
     - 20 uA into the pin, pin one NMOS Vgs above VSS
     - bias reference of the weighting array and the limiter
   * - PD
     - in
     - CMOS, VDD and VSS
     - asynchronous sleep, high asleep, held high while VDD ramps
   * - PH[4:0]
     - in
     - CMOS, VDD and VSS
     - output phase code, 11.25 deg a step, a larger code giving a later edge
   * - OUT
     - out
     - CMOS, VDD and VSS
     - demodulation clock, sized for a 200 ohm and 1 pF tree, low while RDY is low, with a high phase in progress
       cut short when PD rises
   * - RDY
     - out
     - CMOS, VDD and VSS
     - high once the output is released

Area
----

The drawn weighting array measures 113.6 by 175.9 um. The other analog blocks are not drawn yet, so their area is
estimated. Each block's device area is scaled by the ratio of drawn area to device area that the array shows, 9.0. A
device's area is taken as a transistor's width by its length plus 0.5 um of contacted diffusion, or a capacitor's or
resistor's body. The logic's area is the die of its routed layout. The estimate leaves out the wiring between the
blocks and the supply grid.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - ``dp_warray``
     - 19977 um2
     - drawn, bounding box of the GDS
   * - ``dp_ring``
     - 6826 um2
     - estimate
   * - ``dp_lim``
     - 7306 um2
     - estimate
   * - ``dp_bias``
     - 2532 um2
     - estimate
   * - ``dp_wdec``, two
     - 2400 um2
     - estimate
   * - ``dp_ctrl``
     - 4784 um2
     - routed die of 69.17 by 69.17 um from the flow
   * - Macro
     - about 43800 um2
     - estimate

The array and the estimates come from ``ds_area`` in the runs of ``make datasheet-runs`` on commit 7750253. The
array's area is the 19977 um2 that the LVS check of ``signoff/dp_warray.toml`` reported in the CI run of commit
7750253, and the logic's die comes from the flow in the same CI run.

Absolute maximum ratings
------------------------

The kit states no absolute maximum ratings for its 1.8 V devices. It states the voltages within which their models
are valid (SkyWater SKY130 PDK documentation, Device Details, sections "1.8V NMOS FET" and "1.8V PMOS FET"), and
the ratings below are taken from those. Every pin of the macro reaches the gate or the drain of such a device.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Parameter
     - Rating
     - Kit limit
   * - VDD to VSS
     - at most 1.95 V
     - Vds and Vgs of nfet_01v8 and pfet_01v8 from 0 to 1.95 V in magnitude
   * - PD, PH[4:0], ICTL, IREF
     - VSS to VDD
     - Vgs of nfet_01v8 from 0 to 1.95 V
   * - OUT, RDY
     - not to be driven
     - driven by the macro's own gates

Note that the specification's supply range reaches 1.98 V, 30 mV above the range that the kit states for its models,
so every figure at ff_hot comes from models used slightly beyond that range. The cited sections state no temperature
limit, and the macro has been simulated from -20 to 85 C only. The macro contains no ESD protection, so its pins are
for connections within the chip only.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Note
   * - Supply VDD
     - 1.62 V
     - 1.80 V
     - 1.98 V
     -
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
     -
   * - ICTL
     - 20 uA
     -
     - 200 uA
     - about 58 to 122 uA for 250 MHz, see below
   * - IREF
     - 20 uA
     - 20 uA
     - 20 uA
     - the array, limiter and VB_IN currents are fixed ratios of it
   * - Output frequency
     - 200 MHz
     - 250 MHz
     - 300 MHz
     - phase rows at 250 MHz
   * - Output load
     -
     - 200 ohm in series with 1 pF
     -
     - lumped clock-tree model

Both current pins are one NMOS Vgs above VSS, behind a low-voltage cascode, so that a host current source on a
1.62 V supply keeps at least 0.3 V of compliance. The design rule is that each pin stays at or below 1.3 V at its
largest current. The table gives the pin voltages of the bias block alone, fed by ideal sources in a DC sweep
(``ds_pins``, schematic, runs of ``make datasheet-runs`` on commit 7750253). Asleep, each pin sits within 7 mV of
its awake voltage at the same current.

.. list-table::
   :header-rows: 1

   * - Voltage
     - tt
     - ss_cold
     - ff_hot
   * - ICTL at 20 uA
     - 0.590 V
     - 0.641 V
     - 0.533 V
   * - ICTL at 200 uA
     - 0.715 V
     - 0.754 V
     - 0.674 V
   * - ICTL at 250 uA
     - 0.731 V
     - 0.769 V
     - 0.692 V
   * - IREF at 10 uA
     - 0.770 V
     - 0.811 V
     - 0.726 V
   * - IREF at 20 uA
     - 0.833 V
     - 0.870 V
     - 0.795 V
   * - IREF at 40 uA
     - 0.922 V
     - 0.952 V
     - 0.892 V
   * - VB_IN at IREF of 10, 20 and 40 uA
     - 1.043, 1.298 and 1.647 V
     - 1.056, 1.300 and 1.539 V
     - 1.039, 1.300 and 1.673 V

A host source on VDD therefore keeps at least 0.86 V across it on ICTL at 200 uA and 0.75 V on IREF at ss_cold.
With the benches' mirror source and the ring as load, the ICTL pin read 0.67 to 0.75 V at 200 uA over the three
corners at -20 and 85 C (``tune``, CI run of commit 7750253).

IREF is specified at 20 uA only. VB_IN, the gate bias of the array's input pairs, follows IREF as the table shows,
and the array tails' headroom with it, so no other value of IREF has been simulated for function.

Every bench feeds ICTL and IREF from a PMOS mirror output on its own copy of VDD with 1 pF at the pin, and drives
the logic inputs through 1 kohm with 100 ps edges. OUT drives 200 ohm in series with 1 pF to ground. The figures of
this datasheet hold for these sources and this load, and other loads have not been simulated.

The corners are the specification's. Mismatch runs use fixed seeds at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high R and C
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low R and C

The tuning rows also run each corner at both ends of the temperature range. Three further crossings of the ranges
(ff at 1.62 V and 85 C with low R and C, ss at 1.62 V and -20 C with low R and C, ff at 1.98 V and 85 C with high
R and C) were run once outside CI and are recorded in ``doc/crossings.rst``.

Electrical characteristics
--------------------------

The table below lists every binding and stretch row of the sign-off with its limit, its worst value at tt, ss_cold
and ff_hot (for the logic's flow, its figure at the slow and fast Liberty corners), the netlists it was simulated on
and its status. It is generated from the sign-off run that it names by ``make datasheet-table``. A stretch row is
printed and gates nothing.

.. include:: characteristics.rst

The figures below are printed by the benches beside their rows and hold no limit of their own. They come from the
CI run of commit c8ee6bd (2026-12-24), the run of the table above. The weighting array is its extracted layout
(capacitance only) in every line, the other blocks are on their schematics, and the logic runs as the kit's cell
transistors wherever the bench includes it, except in the code changes of ``fmax`` at tt and ff_hot, where it runs
as events (``doc/events.rst``).

.. list-table::
   :header-rows: 1
   :widths: 32 10 10 10 22 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Bench and netlists
     - Run
   * - 3rd harmonic at the sum, largest over gain codes 3 to 15 (budget -30 dBc)
     - -37.5 dBc
     - -35.7 dBc
     - -39.3 dBc
     - ``wcell``, I cell driven by a sine shaped like stage 0, extracted array
     - CI of c8ee6bd
   * - 3rd harmonic at the sum, I cell at 15 driven by the ring (budget -30 dBc)
     - -28.2 dBc
     - -28.3 dBc
     - -28.3 dBc
     - ``model`` block run, extracted array, schematic bias, ring, decoders and limiter
     - CI of c8ee6bd
   * - ICTL for 250 MHz
     - 82.4 uA
     - 122.3 uA
     - 57.6 uA
     - ``rot`` search, analog chain without the logic
     - CI of c8ee6bd
   * - Stage 0 amplitude a side at 250 MHz, code 0
     - 276 mV
     - 379 mV
     - 204 mV
     - ``lamp`` search, analog chain without the logic
     - CI of c8ee6bd
   * - VBN_W settled within 1 % after PD release
     - 70.8 ns
     - 78.4 ns
     - 62.7 ns
     - ``wake`` at 200 MHz, whole circuit
     - CI of c8ee6bd
   * - Sums' common-mode step at a code change, largest
     - 3.35 mV
     - 7.10 mV
     - 1.45 mV
     - ``fmax`` at 300 MHz, whole circuit
     - CI of c8ee6bd
   * - Phase settled within 1 deg after a code change, slowest change
     - 38.7 ns
     - not told
     - 35.4 ns
     - ``fmax`` at 300 MHz, whole circuit
     - CI of c8ee6bd
   * - Limiter delay, sum's rising crossing to OUT's rising edge
     - 45.9 deg
     - 57.6 deg
     - 37.7 deg
     - ``lamp``, schematic limiter behind the extracted array
     - CI of c8ee6bd
   * - Model parameter, Q tap lag beyond 90 deg
     - 0.69 deg
     - 0.86 deg
     - 0.58 deg
     - ``model`` block run
     - CI of c8ee6bd
   * - Model parameter, limiter delay at full scale
     - 46.6 deg
     - 58.6 deg
     - 38.3 deg
     - ``model`` block run
     - CI of c8ee6bd

The ``wcell`` bench drives its cell with a sine, so its 3rd harmonic leaves out the harmonics of the ring's own
taps. The model's block run drives the array from the ring and reads -28.2 to -28.3 dBc at the three corners (-27.9
to -29.0 dBc over the mismatch samples), above the architecture's -30 dBc budget for the harmonic line. The 32-code
rows include the effect of both.

At 300 MHz the code-change bench gives settling times of 13.5 to 38.7 ns at tt and 11.9 to 35.4 ns at ff_hot, where
the changes run with the logic as events, whose output edges scatter by at most 0.07 deg about the settled phase. At
ss_cold, on the transistor logic, the five changes whose settling could be told took 26.3 to 113.2 ns, the slowest
being the 180 deg change back from code 20 to 4. After the changes from 4 to 12 and from 4 to 20 the edges scatter
by up to 1.02 deg about a steady phase, so settling within 1 deg cannot be told there. In the CI run of commit
8cfd3df, on the array netlist with its fingers unmerged, every change settled (slowest 116.6 ns at ss_cold), so the
miss points to the transient's step control rather than to the circuit.

Power and output
~~~~~~~~~~~~~~~~

The figures below come from ``ds_cycle`` at each corner's control current for 200 MHz and for 250 MHz, searched as
in the sign-off, with PH at code 0 (runs of ``make datasheet-runs`` on commit 7750253, whole circuit with the
extracted array, the other blocks on their schematics and the logic as kit cells). The supply power is averaged over
40 released cycles as in the ``power`` bench and leaves out the ICTL and IREF currents. The edges are those of the
first cycle of that average, from 10 to 90 % of VDD, into the 200 ohm and 1 pF tree. At 200 MHz they lie within
4 ps of the 250 MHz figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ICTL for 200 MHz
     - 62.3 uA
     - 91.1 uA
     - 44.1 uA
   * - Supply power at 200 MHz
     - 6.85 mW
     - 6.15 mW
     - 7.78 mW
   * - Supply power at 250 MHz
     - 7.32 mW
     - 6.64 mW
     - 8.27 mW
   * - OUT rise and fall time at the pin, 250 MHz
     - 221 and 194 ps
     - 307 and 223 ps
     - 178 and 214 ps
   * - Rise and fall time at the tree's capacitor, 250 MHz
     - 559 and 546 ps
     - 605 and 558 ps
     - 545 and 557 ps
   * - Peak current out of and into OUT, 250 MHz
     - 5.77 and 5.87 mA
     - 4.45 and 4.83 mA
     - 6.62 and 6.49 mA
   * - ICTL and IREF sunk 50 to 100 ns into sleep, after running at 250 MHz
     - 82.3 and 19.9 uA
     - 121.1 and 19.7 uA
     - 58.2 and 20.0 uA

The ``ds_`` benches of ``studies/datasheet.toml`` run outside CI only, through ``make datasheet-runs``. Their runs
on commit 7750253 took 5193 s of one thread in all, ``ds_cycle`` 744 to 913 s each and every other run less than a
minute.

Phase-domain model
------------------

The model is ``model/dp_model.va``, a static Verilog-A module compiled by OpenVAF. For one code it rebuilds the
differential sum of the I and Q cells from their phasors, the fundamental and the third harmonic of each cell at
the code's signed weight. The Q term is delayed by 90 deg plus the measured I/Q skew, the rising zero crossing of
the sum nearest the fundamental's is found, and the limiter's delay is added. The result is the delay of OUT after
the I tap in degrees. Over the 32 codes the delays go through the same wrap and common-offset fit as the transistor
measurement, and the RMS error that remains is the model's figure.

The parameters come from one transient block run at f_op at the corner, set up by ``benches/lib/model.tcl`` and
read by ``python/diophase/model.py``. The block run contains the bias, the ring, the extracted array, both decoders
and the limiter into the tree load, without the logic, at the control current searched for f_op. Its 63 states
step through a rest state, the I cell at every signed weight from -15 to 15 with Q at zero, a rest state, the same
for Q, and a last rest state. Each state lasts two periods, and one period of each is measured, starting 0.95 of a
period after its step. The I cell's phasors are referred to the I tap and the Q cell's to the Q tap. The skew is the
mean over every state of the Q tap's lag beyond 90 deg, and the limiter's delay is the mean over the full-scale
states of OUT's rising mid-supply crossing after the sum's rising zero crossing. The model then evaluates all 32
codes in one ngspice operating point.

The ``model`` bench prints the model's RMS error at each corner (row ``rms_phase_error_model``) and over eight
fixed-seed mismatch samples (stretch row ``rms_phase_error_mismatch``). The ``rot`` bench runs the model at the
same control current as its own 32-code transient and holds the difference (row ``model_agreement``, at most
1 deg).

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure in this table is at tt with the extracted array. The model figures come from the ``model`` bench in
the CI run of commit c8ee6bd. The transistor figures come from the 32-code transient of the whole circuit with the
logic: the nominal one from ``rot`` in the same run, and seeds 1 to 5 from the mismatch study in
``doc/mismatch.rst``, run on the circuits of that commit. Each seed draws the same mismatch on both sides: the
model step that ``rot`` runs at the end of each sample printed the ``model`` bench's figure for that seed.

.. list-table::
   :header-rows: 1

   * - Sample
     - Model (deg rms)
     - Transistors (deg rms)
   * - nominal
     - 1.394
     - 1.536
   * - seed 1
     - 1.479
     - 1.680
   * - seed 2
     - 1.416
     - 1.737
   * - seed 3
     - 1.477
     - 1.697
   * - seed 4
     - 1.665
     - 1.771
   * - seed 5
     - 1.356
     - 1.566
   * - seed 6
     - 1.340
     - not run
   * - seed 7
     - 1.360
     - not run
   * - seed 8
     - 1.447
     - not run

Over the eight samples at tt the model gives a mean plus three sigma of 1.758 deg (2.037 at ss_cold and 1.523 at
ff_hot). Its eight samples at tt span 1.340 to 1.665 deg, and the study's five transistor samples 1.566 to 1.771 deg,
0.11 to 0.32 deg above the model at the same seed. At the nominal corners the model reads 0.14 deg lower than the
transistors at tt, 0.43 deg lower at ss_cold (1.430 against 1.857) and 0.15 deg higher at ff_hot (1.409 against
1.260), all in the CI run of commit c8ee6bd (row ``model_agreement``).
No transistor mismatch sample has been run at ss_cold or ff_hot.

The model's figure depends on the time step of its block run. On a copy of the tt run folder, a 25 ps step instead
of 100 ps raised the nominal figure from 1.403 to 1.511 deg, and to 1.513 deg with three periods a state and 1.95
periods of settling. At 100 ps the longer states read 1.407 deg, so the states are long enough. Decimating the 25 ps
data to 100 ps points moved the figure by only 0.014 deg, so the step's effect is in the simulated waveforms and not
in the Fourier sums. Note that the transistor transient also runs at a 100 ps step, so both sides of
``model_agreement`` share it.

With the planted decoder fault (``tests/faults/decoder_bit3_dump_from_bit2.patch``, the bit-3 dump driver fed from
bit 2) the model read 11.24 deg at tt in the CI run of commit 7750253, against the 3 deg limit of
``rms_phase_error_model``.

Wake-up and power-down
----------------------

The sequence below is that of ``rtl/dp_ctrl.sv``. Every count is in cycles of CLK_INT, the limiter's ungated output,
which runs at the ring's frequency.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Step
     - Event
     - Logic
   * - 1
     - PD falls. The bias lines settle, the ring starts and the limiter begins to toggle CLK_INT.
     - The synchroniser waits for CLK_INT.
   * - 2
     - Second rising edge of CLK_INT.
     - The two-flop reset synchroniser releases the rest of the logic.
   * - 3
     - Falling edges after the second and third rising edges.
     - PH is sampled on each falling edge.
   * - 4
     - Falling edge after the fourth rising edge, or a later one if the two samples before it differ.
     - The load is decided and registered.
   * - 5
     - Next falling edge.
     - The weight register takes the older sample, which is the code that agreed.
   * - 6
     - Rising edges 8 to 71.
     - The counter counts 64 of them and stops. Its enable leaves a rising-edge flop. EN, the counter's top bit,
       rises just after the 71st rising edge, while the limiter's latch is closed.
   * - 7
     - Falling edge after the 71st rising edge.
     - The latch in ``dp_lim`` passes EN to the output NAND and RDY rises, both in the low phase, so OUT starts
       with a whole high phase at the 72nd rising edge.
   * - 8
     - Third falling edge after RDY rises.
     - The weight register may take a new code again.

With PH steady, RDY rises 70.5 cycles after the first rising edge of CLK_INT. The time before CLK_INT starts is set
by the limiter's start-up from sleep (row ``limiter_startup``).

.. list-table:: Wake-up at 200 MHz (``wake``, whole circuit, CI run of commit 7750253)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Wake-up time, PD release to the first edge after which every edge lies within 5 deg of the settled phase
       (row ``wakeup_time``, at most 1000 ns)
     - 382.7 ns
     - 389.1 ns
     - 374.6 ns
   * - RDY after release
     - 380.3 ns
     - 386.8 ns
     - 372.2 ns
   * - I-tap cycles from release to RDY
     - 76
     - 77
     - 75
   * - Ring start, I-tap swing at half its final peak
     - 1.18 ns
     - 1.82 ns
     - 0.81 ns
   * - VBN_W settled within 1 %
     - 70.8 ns
     - 78.4 ns
     - 62.7 ns

At 300 MHz, with PH swapped between 0 and 16 every five cycles through the hold, RDY rose 268.1, 273.4 and 254.2 ns
after release, after 81, 82 and 77 I-tap cycles, and the first OUT high time was 1.001, 0.995 and 1.000 of the
median (``fmax``, same run). The wake figures are taken from a circuit that starts in steady sleep. A short sleep
followed at once by a release has not been simulated.

PD is asynchronous. When PD rises the synchroniser clears at once, which clears EN and RDY, the PH samples, the
counter and the weight register (code 0). The limiter's latch keeps EN's fall from the output NAND until the NAND's
clock is low, but PD also stops the limiter and parks that clock low, which ends OUT's high phase. A high phase in
progress is therefore cut short when PD rises. In ``ds_cycle`` (runs named under Power and output) PD was raised a
tenth of a period after OUT rose at 250 MHz. OUT fell 0.88, 1.37 and 0.63 ns after PD crossed mid-supply at tt,
ss_cold and ff_hot, which ended that high phase after 1.39, 1.88 and 1.15 ns instead of 2.00, 1.97 and 2.01 ns. RDY
fell 0.69, 1.00 and 0.52 ns after PD, and OUT and CLK_INT then stayed below 6 mV. In sleep every tail is off, the
decoders hold every group in the dump and no DC path is left from VDD to VSS. The supply current asleep was 0.0563
uA at ff_hot, logic included, averaged 1.5 to 2 us after PD rose (row ``pd_current``, ``pd``, CI run of commit
7750253). This figure excludes the ICTL and IREF currents, which the pins keep sinking in sleep.

Phase codes
-----------

The decoder takes the quadrant from PH[4:3] and the step within it from PH[2:0]. Over the eight steps of a quadrant
the I magnitudes are 15, 15, 14, 12, 11, 8, 6 and 3, and the Q magnitudes 0, 3, 6, 8, 11, 12, 14 and 15, so the Q
magnitude at step k is the I magnitude at step 8 - k, and 0 at step 0. They are exchanged in quadrants 1 and 3, and
the signs of I and Q are ++, -+, -- and +- in quadrants 0 to 3. Each weight in the table is therefore 15 cos and 15
sin of PH x 11.25 deg, rounded. Every line has been checked against the decoder table in ``rtl/dp_ctrl.sv``. The
ideal delay is counted from code 0 and is added to a common offset, which the phase rows remove by a best fit. A
larger code gives a later edge. Rounding alone leaves 0.35 deg rms and 0.70 deg peak of phase error and an amplitude
within 4 %.

.. list-table::
   :header-rows: 1

   * - Code
     - PH[4:0]
     - I weight
     - Q weight
     - Ideal delay (deg)
   * - 0
     - 00000
     - 15
     - 0
     - 0.00
   * - 1
     - 00001
     - 15
     - 3
     - 11.25
   * - 2
     - 00010
     - 14
     - 6
     - 22.50
   * - 3
     - 00011
     - 12
     - 8
     - 33.75
   * - 4
     - 00100
     - 11
     - 11
     - 45.00
   * - 5
     - 00101
     - 8
     - 12
     - 56.25
   * - 6
     - 00110
     - 6
     - 14
     - 67.50
   * - 7
     - 00111
     - 3
     - 15
     - 78.75
   * - 8
     - 01000
     - 0
     - 15
     - 90.00
   * - 9
     - 01001
     - -3
     - 15
     - 101.25
   * - 10
     - 01010
     - -6
     - 14
     - 112.50
   * - 11
     - 01011
     - -8
     - 12
     - 123.75
   * - 12
     - 01100
     - -11
     - 11
     - 135.00
   * - 13
     - 01101
     - -12
     - 8
     - 146.25
   * - 14
     - 01110
     - -14
     - 6
     - 157.50
   * - 15
     - 01111
     - -15
     - 3
     - 168.75
   * - 16
     - 10000
     - -15
     - 0
     - 180.00
   * - 17
     - 10001
     - -15
     - -3
     - 191.25
   * - 18
     - 10010
     - -14
     - -6
     - 202.50
   * - 19
     - 10011
     - -12
     - -8
     - 213.75
   * - 20
     - 10100
     - -11
     - -11
     - 225.00
   * - 21
     - 10101
     - -8
     - -12
     - 236.25
   * - 22
     - 10110
     - -6
     - -14
     - 247.50
   * - 23
     - 10111
     - -3
     - -15
     - 258.75
   * - 24
     - 11000
     - 0
     - -15
     - 270.00
   * - 25
     - 11001
     - 3
     - -15
     - 281.25
   * - 26
     - 11010
     - 6
     - -14
     - 292.50
   * - 27
     - 11011
     - 8
     - -12
     - 303.75
   * - 28
     - 11100
     - 11
     - -11
     - 315.00
   * - 29
     - 11101
     - 12
     - -8
     - 326.25
   * - 30
     - 11110
     - 14
     - -6
     - 337.50
   * - 31
     - 11111
     - 15
     - -3
     - 348.75

The common offset of OUT behind the internal I tap at 250 MHz was 102.6, 119.8 and 88.3 deg at tt, ss_cold and
ff_hot (``rot``, CI run of commit 7750253), so the absolute delay of OUT moves with the corner while the steps
between codes hold.

Integration notes
-----------------

Power-up
~~~~~~~~

PD must be held high while VDD ramps, because only PD clears the synchroniser, the counter and the weight register.
In ``ds_cycle`` VDD rose from 0 V to the corner's supply in 50 ns with PD following it. OUT stayed below 40 mV.
RDY rose with VDD, to at most 0.48, 0.56 and 0.38 V at tt, ss_cold and ff_hot, until VDD reached 0.96, 1.12 and
0.80 V, and stayed below a tenth of VDD from then on, so RDY must not be read before VDD is up. Slower ramps, and a ramp with
PD low, have not been simulated.

Control and reference currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ICTL and IREF must come from current sources on VDD, for example a PMOS mirror output as in the benches. The pins
keep sinking both currents in sleep, because VBN_R and VBN_W are the pins' own gate lines and are kept charged so
that they need not be recharged through a 20 uA pin at wake. In ``ds_cycle`` the sources delivered the same current
50 to 100 ns into sleep as while awake, within 0.1 uA (table under Power and output). Neither current is included
in the supply power or the sleep current. A host that turns the sources off in sleep lets these lines discharge,
and wake-up from that state has not been simulated.

RDY never rises without ICTL. With the ICTL pin open (1 pF) and IREF supplied, ``ds_noctl`` released PD and ran for
1 us at each corner (runs of ``make datasheet-runs`` on commit 7750253, whole circuit as in ``ds_cycle``). The ring
did not start, CLK_INT gave two or three edges from the limiter's start at release and none after 200 ns, OUT stayed
at 0 V and RDY below 4 mV. A host that waits for RDY should give up after the 1 us wake-up limit.

The ``tune`` and ``tune_curve`` benches feed ICTL from a PMOS mirror whose output depends on the pin's voltage.
In the tuning-curve run it delivered 193.7 uA instead of 200 uA at ss_cold and 21.0 uA instead of 20 uA at ff_hot,
which makes both tuning figures slightly pessimistic.

Setting the frequency
~~~~~~~~~~~~~~~~~~~~~

The output frequency is the ring's, and it is set only by ICTL. The macro has no frequency loop, so the host must
set ICTL for the wanted frequency at its own process, supply and temperature. The curve in ``doc/plots/tuning.png``
comes from ``make tuning-curve TUNING_JOBS=2`` on commit 7750253 (2026-12-24), eight log-spaced points a corner at
the corner's own temperature, with bias and ring on their schematics and the extracted array as load.

.. list-table::
   :header-rows: 1

   * - Corner
     - ICTL at the pin
     - Ring frequency
   * - tt, 27 C
     - 20.4 to 197.9 uA
     - 77.5 to 481.8 MHz
   * - ss_cold, -20 C
     - 19.7 to 193.7 uA
     - 56.4 to 351.4 MHz
   * - ff_hot, 85 C
     - 21.0 to 202.2 uA
     - 106.2 to 646.8 MHz

Within the 200 to 300 MHz band the frequency rises about as ICTL to the power 0.75 to 0.8, that is 1.5 MHz per uA
at ss_cold, 2.3 MHz per uA at tt and 3.4 MHz per uA at ff_hot.

With no loop, the frequency at a fixed ICTL drifts with temperature, supply and mismatch. The table gives the ring
frequency at each corner's control current for 250 MHz, held while the temperature moves (``ds_drift``, the
search's own ring run of bias, ring, array at code 0 and limiter into the tree load, runs of
``make datasheet-runs`` on commit 7750253).

.. list-table::
   :header-rows: 1

   * - Devices, supply and ICTL
     - -20 C
     - 27 C
     - 85 C
   * - tt, 1.80 V, 82.35 uA
     - 266.8 MHz
     - 249.6 MHz
     - 236.4 MHz
   * - ss, 1.62 V, high R and C, 122.27 uA
     - 249.9 MHz
     - 242.2 MHz
     - 252.6 MHz
   * - ff, 1.98 V, low R and C, 57.59 uA
     - 299.5 MHz
     - 272.2 MHz
     - 249.9 MHz

At tt, 27 C and 82.35 uA the ring ran at 239.6 MHz with VDD at 1.62 V and at 258.2 MHz at 1.98 V (``ds_drift``,
same runs). With mismatch alone, at a fixed 82.35 uA and tt, the I-tap frequency over 24 fixed-seed samples spread
from 239.7 to 264.9 MHz, a sigma of 2.6 % that includes the bench's own mirror (``quad``, CI run of commit 7750253,
extracted array). A host that needs the frequency within a few percent must therefore set ICTL at its own
temperature and supply or close a loop around the macro.

The 32-code phase rows are measured at 250 MHz. At 300 MHz only codes 0 and 4, the wake hold and code changes of
one step, 90 deg and 180 deg are simulated (``fmax``), and at 200 MHz only the wake-up. No 32-code figure exists at
the band's edges.

Output load
~~~~~~~~~~~

OUT is a tapered inverter driver sized for the lumped tree model of 200 ohm in series with 1 pF, and no other load
has been simulated. Its edges and peak currents into this load are given under Power and output. The mean duty
cycle over the 32 codes was 49.2 to 50.4 % at the three corners (``rot``, CI run of commit 7750253).

PH timing
~~~~~~~~~

PH may change at any time, since it is sampled on falling edges of CLK_INT and taken only when two successive
samples agree. A change is therefore applied two to three cycles after it is made, and a bit that moves near a
sampling edge cannot load a mixed code. During wake-up the register takes its first code before the hold count
starts and then holds it until two cycles of released output have passed, so PH must stay steady over two
successive falling edges for the count to start at all.

A phase change gives one irregular output cycle, the one in which the new weights take effect, which is longer or
shorter than a period. The phase then settles within 1 deg over the times given under Electrical characteristics.
Once RDY is high no output cycle is lost at a change (row ``code_change_cycles_lost``), but a 180 deg change may
come out as one period of 1.5 or of 0.5 I-tap periods. In ``fmax`` at 300 MHz (CI run of commit 7750253) both 180
deg changes gave one OUT pulse more than the step accounts for at ss_cold, that is the shorter period, and the
longer one at tt and ff_hot. ``fmax`` does not print the width of the irregular cycle at this revision. Codes must
therefore be changed between exposures, while no pixel integrates.

Power-down
~~~~~~~~~~

PD acts at once and does not wait for the low phase, so a high phase in progress is cut short when PD rises (see
Wake-up and power-down). Logic fed from OUT must tolerate one short pulse on entering sleep. RDY falls with PD.

Open items
~~~~~~~~~~

These items stand in ``signoff/pending`` at this revision.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - State
   * - Period jitter (stretch)
     - An estimate from .noise of the ring, the weighting array and the limiter at their crossings, schematic ring,
       bias and limiter with the extracted array, gives 5.47, 4.19 and 7.58 ps at tt, ss_cold and ff_hot at
       200 MHz against 3 ps (CI run of commit c8ee6bd); the ring's own part is 2.59, 2.41 and 3.25 ps. It is not a
       transient noise result.
   * - Ring tail headroom
     - At ss_cold, -20 C and ICTL = 200 uA the ring tails keep 0.16 V against the architecture's 0.25 V budget.
       The tuning row still holds 350.4 MHz there.
   * - Array tail headroom at a crossing
     - At ss, 1.62 V, -20 C with low R and C the array tails keep 11 mV less than the 0.25 V budget. The cell
       still meets its rows there.
   * - Weighting cell phase turn at a crossing
     - At ff, 1.98 V, 85 C with high R and C one cell turns 2.01 deg across gain codes 3 to 15 against the 2 deg
       row, because the units shared between SUM_P and SUM_N move the load's pole with the code.
   * - Third harmonic at the sum
     - With the ring driving the array, the sum carries -28.2 to -28.3 dBc of 3rd harmonic at the three corners
       against the architecture's -30 dBc budget. The phase rows hold (1.26 to 1.86 deg rms).
   * - CPU time of the benches
     - ``rot`` takes 1248 to 1449 s of one thread against the architecture's 12 min, and ``wake``, ``fmax``,
       ``power``, ``pd``, ``lstart`` at ss_cold and two of the model's 24 samples are over their budgets too
       (CI run of commit c8ee6bd). This has no effect on the circuit.
   * - CI time
     - The whole sign-off takes about 44 min on 8 cores (2645 s in the CI run of commit c8ee6bd) against a 30 min
       aim, and 13518 s of one thread (each run counted once) against a 7200 s budget, after three attempts to
       bring it down. This has no effect on the circuit.

Plots
-----

.. figure:: plots/tuning.png

   Ring frequency against ICTL at the pin for the three corners at their own temperatures, bias and ring on their
   schematics with the extracted array as load, made by ``make tuning-curve TUNING_JOBS=2`` on commit 7750253
   (2026-12-24).

.. figure:: plots/rot_error_corners.png

   Phase error against code at 250 MHz for every corner, whole circuit with the extracted array and the logic as
   kit cells, made by ``make plots`` from the sign-off run named in the table of characteristics.

.. figure:: plots/wake_tt.png

   I tap, OUT, RDY and VBN_W against time from PD release at tt and 200 MHz, whole circuit with the extracted
   array and the logic as kit cells, made by ``make plots`` from the same sign-off run.

.. figure:: plots/dp_warray_layout.png

   The drawn weighting array as placed in Magic from the kit's device generators, made by ``make layout``.
