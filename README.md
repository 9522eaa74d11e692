# Diophase

Diophase is a hard macro on SKY130 for indirect time-of-flight image sensors. A power-gated quadrature ring
oscillator feeds its I and Q taps to two Gilbert-cell weighting cells whose outputs are summed, so the 200 to
300 MHz pixel demodulation clock can be placed at any of 32 phases 11.25 deg apart. The macro sleeps between
frames, and a wake-up sequencer releases the output after the ring has run 64 cycles.

```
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
```

The blocks are hand-written SPICE in `circuits/`, one a file, with `dp_top` in `circuits/dp_top.spice` wiring
them. That file also holds `dp_core`, the analog chain with its inter-block wire loads, which the benches without
the logic use. The control logic is SystemVerilog in `rtl/dp_ctrl.sv`. `make` maps it with Yosys onto
sky130_fd_sc_hd and writes a SPICE subcircuit of the kit's cells to `build/dp_ctrl.spice`
(`scripts/ctrl_spice.tcl`), so every whole-circuit bench simulates the logic as transistors.

The weighting array steers each input pair's current through binary common-gate units into the sums or into a dump
that is split across both sums, so the sums carry the same current and admittance at every code. The limiter
amplifies the sums in an nfet pre-amplifier and limiting stage on the bias lines VB_IN and VBN_W, which drive the
nfet half of a self-biased complementary stage while its pfet half stays coupled and self-biased. A restoring
inverter biased from a replica of itself slices the stage's output at its own threshold.

The weighting array is drawn in Magic (`layout/dp_warray.tcl`, `make layout`) from the kit's device generators:
the four input pairs in one common-centroid row, each node's steering units over two mirrored rows with dummies at
the ends, the dividers in two matched columns, and R_L and C_L mirrored about the axis. The GDS goes to `build/`.
Every bench that includes the array simulates its extracted netlist (capacitance only), and
`signoff/dp_warray.toml` signs the drawn block off on its own (DRC, LVS and one row).

![layout of the weighting array](doc/plots/dp_warray_layout.png)

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| ICTL | current in | ring tuning current, 20 to 200 uA; the pin sits one NMOS Vgs above VSS |
| IREF | current in | 20 uA bias reference; the pin sits one NMOS Vgs above VSS |
| PD | in | asynchronous sleep, high asleep |
| PH[4:0] | in | output phase code, 11.25 deg a step, later with a larger code |
| OUT | out | demodulation clock into a 200 ohm and 1 pF tree |
| RDY | out | high once the output is released |

PH is loaded once before the 64-cycle count starts and then only after two cycles of released output, from two
successive falling-edge samples that agree. A high phase in progress can be cut short when PD rises.

## Results

Every figure below comes from the schematic (no part is drawn yet) and from one run of
`signoff sim signoff/diophase.toml BENCH --corner CORNER` on the circuits of this commit, one ngspice thread a run.
Corners are the specification's: tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, high R and C) and ff_hot (1.98 V, 85 C,
low R and C). No figure comes from the model or from an extracted layout.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| tuning_low (highest of -20 and 85 C) | <= 200 MHz | 83.99 | 57.63 | 126.59 | tune |
| tuning_high (lowest of -20 and 85 C) | >= 300 MHz | 488.0 | 358.9 | 663.3 | tune |
| rms_phase_error | <= 3 deg | 1.74 | **3.93** | 2.06 | rot |
| function_typical, function_corners (largest error) | <= 5.625 deg | 2.81 | **8.36** | 3.30 | rot |
| duty_cycle (stretch) | 47 to 53 % | 47.2 | **44.1** | **37.3** | rot |
| wcell_phase_turn | <= 2 deg | 0.378 | 0.407 | 0.337 | wcell |
| quadrature_error, mean -+ 3 sigma of 24 samples | -4 to 4 deg | -0.99 to 2.69 | not run | not run | quad |
| wakeup_time at 200 MHz | <= 1000 ns | 372.7 | 390.4 | 369.7 | wake |
| pd_current | <= 2 uA | not run | not run | 0.042 | pd |
| active_power at 250 MHz | <= 12 mW | 6.19 | not run | not run | power |
| limiter_startup | <= 100 ns | 29.6 | 73.1 | 30.9 | lstart |
| limiter_loop_margin | >= 45 deg | 72.8 | 73.9 | 80.2 | lloop |
| top_frequency_pulses (cycles without one full-swing pulse) | 0 | 0 | **5** | 0 | fmax |
| top_frequency_first_pulse | >= 0.9 | 0.963 | 0.941 | 0.972 | fmax |
| top_frequency_hold (I-tap cycles, release to RDY) | >= 64 | 78 | 93 | 77 | fmax |

The function row at typical, the proof of this first cut, is met with a largest error of 2.81 deg. At ss_cold the
errors repeat with a period of one quadrant (8 codes) and are largest next to the axes (codes 7, 8, 15, 16, 23, 24
and 31, -5 to -8 deg). The first suspect is the common-mode step of the sums at each code change, which also stops
the output at 300 MHz (below), but no run has shown that yet. The output duty cycle, a stretch row, falls to 44 %
at ss_cold and 37 % at ff_hot. These rows stand in `signoff/pending`.

The quadrature error has a mean of 0.85 deg and a sigma of 0.60 deg. At 300 MHz and ss_cold the output stops for
five cycles right after the code steps from 0 to 4 and then runs again. The sums' common mode moves with the number
of units on the load, and at ss_cold the limiter does not reject that step (`doc/failures/code_step_dropout.rst`).
The row stands in `signoff/pending`, and the fix is not built yet.

Figures printed beside the rows, same runs:

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| 3rd harmonic at the sum (budget <= -30 dBc) | -37.7 dBc | -36.2 dBc | -39.0 dBc | wcell |
| largest gain error against m/15 | 0.96 % | 1.08 % | 1.18 % | wcell |
| array tail Vds margin over 0.25 V | 86 mV | 58 mV | 117 mV | wcell |
| V(ICTL) at 200 uA, -20 C | 0.74 V | 0.75 V | 0.72 V | tune |
| ring tail Vds at 200 uA, -20 C (budget >= 0.25 V) | 0.33 V | **0.16 V** | 0.54 V | tune |
| ring start after release | 1.12 ns | 1.87 ns | 0.88 ns | wake |
| ICTL for 250 MHz | 80.1 uA | 118.9 uA | 55.9 uA | rot |

The per-code error at tt is plotted in `doc/plots/rot_error_tt.png`.

The ring tail headroom at ss_cold misses the architecture's budget (it is no row of the specification), and
stands in `signoff/pending` as a finding of the project's own.

## Verification

`signoff` is a tool the project needs. It runs the benches of `signoff/diophase.toml` at every corner and holds each
figure to the specification's locked limits, and `signoff/dp_warray.toml` checks the drawn array (DRC, LVS, its
extraction and one row of its own). Only a last line of SIGNOFF PASS is signed off. Until every part is built the
verdict on `diophase.toml` is SIGNOFF OPEN, and what is not met or not built stands in `signoff/pending`.

The benches are in `benches/`: plain ngspice decks where no search is needed, and Tcl command benches
(`benches/lib/bench.tcl`) where the control current is first searched for the wanted frequency on the analog chain
alone. Transient decks run with KLU, the `.noise` deck of the jitter estimate without it. The phase, wake, start and
code-change measurements are the Python package `python/diophase`, with pytest cases in `tests/` and their inputs in
`tests/cases/`. The planted faults are patches in `tests/faults/`.

Two studies run outside CI. `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges (`studies/crossings.toml`, recorded in `doc/crossings.rst`). `make rot-mismatch` runs the
32-code transient for five fixed-seed mismatch samples at tt (`studies/mismatch.toml`, recorded in
`doc/mismatch.rst`).

## Commands

On a fresh machine with the tools of the PDK image (ngspice, Yosys, Magic, KLayout's Python module in
`$PYTHON_EXE`, tclsh, signoff):

    make rot CORNER=tt     # the 32-code proof at typical: builds the logic, the layout and the venv, prints the table, writes the plot
    .ci/run                # installs the system and Python packages, then runs the tests: make test

`make bench BENCH=wake CORNER=ss_cold` runs one bench at one corner, and `make layout` draws the array.

## Documents

- `doc/design_review.rst`: the review tables, with the bench or test that covers each fault.
- `doc/crossings.rst` and `doc/mismatch.rst`: the two studies outside CI.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
