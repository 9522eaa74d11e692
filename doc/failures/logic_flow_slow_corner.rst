Logic setup misses at the slow corner
=====================================

The ``flow`` bench (``signoff sim signoff/diophase.toml flow``) routes ``dp_ctrl`` cleanly and meets hold, but
misses setup at the slow corner (ss_n40C_1v60, max RC, 5 % derate). Its first run (folder ``/tmp/flow/run1``,
routed layout with its own extraction) gave a worst setup slack of -1.162 ns on 19 endpoints. With the platform's
half-adder map turned off in ``flow/config.mk`` the count no longer ripples through half adders at about 0.4 ns a
bit, and the run in ``/tmp/flow/run3`` gave -0.862 ns on 15 endpoints. The fast corner meets setup with 0.60 ns.
A rerun with an empty HOME (``/tmp/flow/run4``) gave the same figures.

.. list-table:: Paths missed in ``/tmp/flow/run3`` at the slow corner
   :header-rows: 1

   * - Path
     - Edges
     - Worst slack
   * - ``counting`` to the enabled increment of ``count``
     - falling to rising
     - -0.86 ns
   * - the EN flop to the EN port
     - falling to rising, less 0.41 ns
     - -0.71 ns
   * - samples and ``filled`` through the agreement and ``load`` to the weight register
     - falling to falling
     - -0.34 ns
   * - ``count[6]`` to the EN flop
     - rising to falling
     - -0.11 ns

Cause
-----

At this corner the clock-to-output of ``sky130_fd_sc_hd__dfrtn_1``, the only falling-edge flop with a reset in the
library, is 0.87 to 0.93 ns, and the clock tree built by the flow adds 0.67 to 0.75 ns to the falling edge and
0.55 to 0.61 ns to the rising edge. Half a period is 1.665 ns. The count enable needs a further 1.16 ns of gating
and increment before the setup time, so it cannot fit.

EN has 1.255 ns from the falling edge at the port. The design review's budget for it (C3) is the next CLK_INT rise
less the duty error (0.10 ns) and the NAND (0.15 ns). The SDC also takes off 0.16 ns by which the NAND's clock leads
CLK_INT at the port, because the limiter drives the NAND from the restoring inverter and the logic through its
two-inverter clock buffer. The tree, the flop and the port buffer take 1.96 ns.

The path into the weight register holds the comparison of the two samples and the load decision in series with the
register's enable multiplexer, behind the same slow flop.

Fix
---

The constraints cannot honestly be eased. The 3.33 ns clock, the derate and the EN budget stand, so three paths
were changed in the RTL:

- ``counting`` is a rising-edge flop behind a second ``settle`` stage, so the count enable is a whole-period path.
  The count still starts two and a half cycles after the weights first change, and the hold still counts 64
  rising edges, but EN now rises on the falling edge after the 71st rising edge after release (70th before).
- The load decision is registered in ``load``, and the weight register takes the older sample (``sample_old``),
  which is the code that agreed one edge earlier. The weights therefore change one falling edge after the decision.
  The decision waits for one falling edge with EN high (``released`` is one flop now), so a new code still reaches
  the weights no earlier than the third falling edge after EN rises.
- EN takes ``count[6]`` directly. The count saturates at 64 and is cleared with EN, so this is the same function
  without the hold multiplexer.

The reference model in ``benches/logic`` carries the new latencies and the testbench is unchanged.

.. list-table:: Runs after the change
   :header-rows: 1

   * - Run
     - Folder
     - Result
   * - ``logic``
     - ``/tmp/rtl/logic2``
     - failures 0 and unknown_outputs 0 on the RTL and on the mapped netlist
   * - ``logic`` with the planted fault of that time (EN set on the counter's rising edge, which was then a fault),
       on a copy
     - ``/tmp/rtl/logic_fault2``
     - failures 336, so the fault is caught
   * - ``flow``
     - ``/tmp/rtl/flow1``
     - routed layout with its own extraction at each corner: setup slack -0.688 ns (slow) and 0.613 ns (fast),
       hold slack 0.281 ns (slow) and 0.132 ns (fast), violations 0
   * - ``flow`` with the old EN input, on a copy
     - ``/tmp/rtl/flow2_en_hold``
     - ``count[6]`` to the EN flop misses by 0.17 ns, so the direct input is kept
   * - ``wake`` at tt, whole circuit on transistors with the new netlist
     - ``/tmp/rtl/wake1``
     - wakeup_time 382.7 ns, RDY at 380.5 ns, 76 cycles of hold, first pulse 0.998 of the median

In ``/tmp/rtl/flow1`` the count enable, the weight register and the EN flop meet setup at the slow corner. The
tightest of them are ``sample_old`` through the decoder into ``MQ[1]`` (0.09 ns), ``load`` into ``SQ``
(0.27 ns), ``settle[1]`` to ``counting`` and ``count[6]`` to the EN flop (0.42 ns each). The mapped netlist went
from 112 cells (1388.8 um2) to 109 cells (1402.6 um2), and from 1385 to 1399 transistors in the kit's cell
netlists.

EN's launch
-----------

After the change above, the EN port still missed by 0.69 ns at the slow corner, the only endpoint that did. The
flop's clock-to-output (0.95 ns) and the output buffer (0.25 ns) behind 0.74 ns of falling-edge clock tree cannot fit
the 1.255 ns left after the falling edge.

EN is now launched from the rising edge and held in ``dp_lim``, as a clock-gating cell does:

- ``rtl/dp_ctrl.sv`` gives EN straight from ``count[6]``, a rising-edge flop. The falling-edge flop that was EN is
  kept as ``ready``, which drives RDY and the ``released`` stage, so RDY and the decision to take a new code keep
  their old edges.
- ``circuits/dp_lim.spice`` holds EN in a latch that is open while R, the output NAND's clock, is low, and the NAND
  takes the latch's output. EN rises just after the 71st rising edge, the latch passes it in the low phase that
  follows, and the first released pulse is the 72nd rising edge, as before. In sleep R is parked low, so the latch
  is open and follows EN, which the logic clears.
- ``flow/dp_ctrl.sdc`` takes EN's budget against the next CLK_INT rise, less the latch's delay (0.30 ns) and the
  lead of the NAND's clock (0.16 ns). A throwaway deck of the latch alone at ss, -20 C and 1.62 V, driven by a
  300 MHz clock with 150 ps edges (``/tmp/en/latch``), gave 0.23 ns from EN to the latch's output for a rise and
  0.29 ns for a fall while open, and held a fall of EN in the high phase until 0.29 ns after the clock fell.
- The logic bench holds the same latch in behaviour on the logic's clock. Its case ``en_low_phase`` checks that EN
  moves only within a quarter period after a rising edge, or when PD rises, and that the latch's output moves only
  in the low phase. ``rdy_follows_en`` checks RDY against the reference model's, which rises on the fall after EN.
  The planted logic fault, which set EN on the counter's rising edge, describes the design now, so it was replaced
  by a hold one cycle short (``tests/faults/logic_hold_one_short.patch``).

.. list-table:: Runs after EN's change, 2026-12-23
   :header-rows: 1

   * - Run
     - Folder
     - Result
   * - ``logic``
     - ``/tmp/en/logic1``
     - failures 0 and unknown_outputs 0 on the RTL and on the mapped netlist
   * - ``logic`` with ``logic_hold_one_short.patch``, on a copy
     - ``/tmp/en/logic_fault``
     - failures 574, so the fault is caught
   * - ``logic`` with EN given from the falling-edge flop as before, on a copy
     - ``/tmp/en/logic_old``
     - failures 220, 55 of them in ``en_low_phase``, so the new check sees the old launch
   * - ``flow``
     - ``/tmp/en/flow1``
     - routed layout with its own extraction at each corner: setup slack 0.201 ns (slow, ``sample_old[2]`` through
       the decoder into ``mi_inv[0]``) and 1.32 ns (fast), EN's own setup slack 0.67 ns (slow) and 2.15 ns (fast),
       hold slack 0.23 ns (slow) and 0.136 ns (fast), violations 0
   * - ``wake`` at tt, whole circuit on transistors with the latch and the new netlist
     - ``build/bench_wake`` of the work tree
     - wakeup_time 382.7 ns, RDY at 380.3 ns, 76 cycles of hold, first pulse 0.996 of the median
   * - ``fmax`` at ss_cold, whole circuit on transistors
     - ``build/bench_fmax`` of the work tree
     - first pulse 0.995 of the median, 82 cycles of hold, no pulse missing, no cycle lost at a code change
   * - ``pd`` at ff_hot, whole circuit on transistors
     - ``build/bench_pd`` of the work tree
     - 0.0563 uA asleep

``flow_setup_slack`` is met.
