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
them. That file also holds `dp_core`, the analog chain with its decoders and inter-block wire loads, which the
benches without the logic use, and `dp_chain`, the same without the decoders, on which the control-current search
runs the ring with the array's gate lines at code 0's levels. The control logic is SystemVerilog in `rtl/dp_ctrl.sv`. `make` maps it with Yosys onto
sky130_fd_sc_hd and writes a SPICE subcircuit of the kit's cells to `build/dp_ctrl.spice`
(`scripts/ctrl_spice.tcl`), so the whole-circuit benches simulate the logic as transistors. Only the code changes
at 300 MHz at tt and ff_hot, where the logic just loads codes and its match with the transistors is recorded, run
the same mapped netlist as an Icarus co-simulation behind bridges with the kit cells' timing at the corner
(`doc/events.rst`).

The weighting array steers each input pair's current through binary common-gate units into the sums or into a dump
that is split across both sums, so the sums carry the same current and admittance at every code. The limiter
amplifies the sums in an nfet pre-amplifier and limiting stage on the bias lines VB_IN and VBN_W, which drive the
nfet half of a self-biased complementary stage while its pfet half stays coupled and self-biased. A restoring
inverter biased from a replica of itself slices the stage's output at its own threshold.

The weighting array is drawn in Magic (`layout/dp_warray.tcl`, `make layout`) from the kit's device generators:
the four input pairs in one common-centroid row, each node's steering units over two mirrored rows with dummies at
the ends, the dividers in two matched columns, and R_L and C_L mirrored about the axis. The GDS goes to `build/`.
Every bench that includes the array simulates its extracted netlist (capacitance only). `make layout` takes Magic's
extraction through `signoff extract` and merges each device's parallel fingers into one kit instance with m = N
(`scripts/merge_fingers.tcl`), so ngspice evaluates 76 transistors instead of 318 fingers. A fine-step run gave the
same figures on both netlists (`doc/failures/ci_time.rst`), and signoff checks that the merged netlist matches the
schematic. `signoff/dp_warray.toml` signs the drawn block off on its own (DRC, LVS and one row).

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

The weighting array is drawn and simulated from its extraction (capacitance only). Every other block is on its
schematic, and the logic runs as the kit's cell transistors in every whole-circuit bench but the code changes of
`fmax` at tt and ff_hot. The model rows come from the Verilog-A model, whose parameters come from transistor block
runs at the same corner; the flow rows from the logic routed by OpenROAD with its own extraction. Corners are the specification's: tt (1.8 V, 27 C), ss_cold (1.62 V,
-20 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). Every figure below comes from one run, the `signoff run`
of `.ci/run` on a clean clone of commit c8ee6bd with an empty HOME, on the quiet 8-core machine, one ngspice thread a
run (2026-12-24). It ended SIGNOFF PASS on `diophase.toml` (24 of 24 rows, its three planted faults caught) and on
`dp_warray.toml` (its planted fault caught by LVS), with exit 0 after 2645 s. The datasheet's table of
characteristics (`doc/characteristics.rst`) and its plots are generated from the same run. In that run `fmax` ran its
code changes with the logic as events at tt and ff_hot (`doc/events.rst`); every other whole-circuit figure, and
`fmax`'s hold and first pulse, come from the logic as kit-cell transistors.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| tuning_low (highest of -20 and 85 C) | <= 200 MHz | 81.9 | 56.2 | 123.3 | tune |
| tuning_high (lowest of -20 and 85 C) | >= 300 MHz | 475.0 | 350.4 | 644.5 | tune |
| rms_phase_error | <= 3 deg | 1.54 | 1.86 | 1.26 | rot |
| function_typical, function_corners (largest error) | <= 5.625 deg | 2.46 | 2.82 | 2.16 | rot |
| duty_cycle (stretch, the code farthest from 50 %) | 47 to 53 % | 49.71 | 48.92 | 50.68 | rot |
| rms_phase_error_model (model) | <= 3 deg | 1.39 | 1.43 | 1.41 | model |
| model_agreement (model minus transistors, magnitude) | <= 1 deg | 0.14 | 0.43 | 0.15 | rot |
| rms_phase_error_mismatch (stretch, model, mean -+ 3 sigma of 8 samples) | <= 3 deg | 1.13 to 1.76 | 0.96 to 2.04 | 1.31 to 1.52 | model |
| wcell_phase_turn | <= 2 deg | 1.25 | 1.32 | 1.12 | wcell |
| quadrature_error, mean -+ 3 sigma of 24 samples | -4 to 4 deg | -2.25 to 2.79 | | | quad |
| wakeup_time at 200 MHz | <= 1000 ns | 382.7 | 389.1 | 374.6 | wake |
| pd_current | <= 2 uA | | | 0.0563 | pd |
| active_power at 250 MHz | <= 12 mW | 7.32 | | | power |
| limiter_startup | <= 100 ns | 30.9 | 40.7 | 23.1 | lstart |
| limiter_loop_margin | >= 45 deg | 70.6 | 69.1 | 75.9 | lloop |
| limiter_am_pm (own row, +-4 % of the sum's amplitude) | <= 0.27 deg | 0.102 | 0.226 | 0.016 | lamp |
| code_change_cycles_lost (own row, 300 MHz) | 0 | 0 | 0 | 0 | fmax |
| top_frequency_pulses | 0 | 0 | 0 | 0 | fmax |
| top_frequency_first_pulse | >= 0.9 | 0.997 | 0.995 | 0.999 | fmax |
| top_frequency_hold (I-tap cycles, release to RDY) | >= 64 | 81 | 82 | 77 | fmax |
| period_jitter (stretch, an estimate from .noise of ring, array and limiter, at 200 MHz) | <= 3 ps | **5.47** | **4.19** | **7.58** | jitter |
| logic_bench, logic_reset (RTL and mapped netlist) | 0 | 0, 0 | | | logic |
| flow_violations, flow_setup_slack, flow_hold_slack (slow and fast Liberty corners) | 0, >= 0, >= 0 | 0, 0.201 ns, 0.136 ns | | | flow |

Figures printed beside the rows, from the same run:

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| 3rd harmonic at the sum, I cell driven by a sine (budget <= -30 dBc) | -37.5 dBc | -35.7 dBc | -39.3 dBc | wcell |
| 3rd harmonic at the sum, I cell at 15 driven by the ring (budget <= -30 dBc) | **-28.2 dBc** | **-28.3 dBc** | **-28.3 dBc** | model |
| largest gain error against m/15 | 1.21 % | 1.03 % | 1.29 % | wcell |
| array tail Vds margin over 0.25 V | 83 mV | 58 mV | 113 mV | wcell |
| ring tail Vds at 200 uA, -20 C (budget >= 0.25 V) | 0.33 V | **0.16 V** | 0.54 V | tune |
| ring start after release | 1.18 ns | 1.82 ns | 0.81 ns | wake |
| bias line VBN_W settled after release | 70.8 ns | 78.4 ns | 62.7 ns | wake |
| sums' common-mode step at a code change | 3.35 mV | 7.10 mV | 1.45 mV | fmax |
| phase settled within 1 deg after a code change, slowest change | 38.7 ns | not told | 35.4 ns | fmax |
| stage 0's amplitude a side at f_op, code 0 | 276 mV | 379 mV | 204 mV | lamp |
| ICTL for 250 MHz | 82.4 uA | 122.3 uA | 57.6 uA | rot |
| I-tap frequency over the 24 quad samples at 82.35 uA | 239.7 to 264.9 MHz, sigma 2.6 % | | | quad |

At ss_cold the output edges after the changes from 4 to 12 and from 4 to 20 scatter by up to 1.02 deg about a
steady phase, so `fmax` could not tell settling within 1 deg there. At tt and ff_hot the code changes now run with
the logic as events, whose edges scatter by at most 0.07 deg after a change, and every change settled. In the CI of
8cfd3df, on the unmerged array netlist, every change settled at every corner (slowest 116.6 ns at ss_cold), which
points to the transient's step control and not to the circuit.

The phase error against code at the three corners is plotted in `doc/plots/rot_error_corners.png`, and the wake-up
at tt in `doc/plots/wake_tt.png`, both made by `make plots` from this run.

Earlier CI runs show how far a figure moves when nothing in the circuit should move it: the CI run of commit 645a6be,
whose circuits and benches differ from those of b1af72b only in how the command benches write IREF's value, moved the
32-code figures by up to 0.05 deg rms and 0.2 deg worst and the ss_cold settling times by about 25 %. Between the CI
of 8cfd3df and that of d31df0c, whose 32-code figures this run repeats and whose netlists differ from those of
8cfd3df only in the array's merged fingers and in the search's ring run without the decoders, the rms figures moved from 1.543, 1.809 and 1.229 deg to 1.536, 1.857 and 1.260 deg and the
worst errors from 2.31, 2.72 and 2.02 deg to 2.46, 2.82 and 2.16 deg. Read the figures with that spread.

Against the CI of d31df0c, which the table gave before, three figures changed their definition or their parts and
moved: `duty_pct` is now the duty of the code farthest from 50 % (codes 3, 20 and 29), with the mean of every
measured cycle beside it (49.83, 49.21 and 50.44 %); the jitter estimate adds the array's and the limiter's noise at
their crossings to the ring's (2.59, 2.41 and 3.24 ps for the ring alone then), at f_slow and f_op, so the stretch
row is missed at every corner; and `top_frequency_first_pulse` takes its median over the hold's run only. Every
other row's figure is that of the CI of d31df0c to the table's digits. Beside the rows, the sums' common-mode step
and the settling after a code change at tt and ff_hot moved with the logic as events in `fmax`'s change run (2.8 and
1.4 mV, 38.5 ns and not told, before).

The phase rows at ss_cold, which the first cut missed (3.93 deg rms, 8.36 deg worst), are met after two repairs:
the dump split across both sums, so a code change no longer moves the sums' common mode, and a limiter whose delay
no longer follows its input's amplitude. Five fixed-seed mismatch samples of the 32-code transient at tt
(`make rot-mismatch`, `doc/mismatch.rst`, circuits of commit c8ee6bd) gave 1.57 to 1.77 deg rms and 2.99 to 3.49 deg
worst, and worst-code duty cycles of 48.1 to 52.9 %. The datasheet compares them with the model's samples.

The weighting cell's phase turn grew from about 0.4 to about 1.2 deg with the split dump, because every unit now
sits on the sums and the units shared between the two sums load them more at low codes. At the crossing with high R
and C it reaches 2.01 deg (`doc/crossings.rst`). The ring tail headroom at ss_cold and the sum's third harmonic with
the ring's drive miss the architecture's budgets but not a row. The CI took 44 min (2645 s in the CI of c8ee6bd)
against the architecture's 30 min, and its runs 13518 s of one thread, each counted once, against the 7200 s budget
after three recorded attempts. The 32-code transient, the wake-up and the other whole-circuit benches are over their
CPU budgets (`doc/failures/ci_time.rst`). These stand in `signoff/pending` with the other open items.

## Verification

`signoff` is a tool the project needs. It runs the benches of `signoff/diophase.toml` at every corner and holds each
figure to the specification's locked limits, and `signoff/dp_warray.toml` checks the drawn array (DRC, LVS, its
extraction and one row of its own). Only a last line of SIGNOFF PASS is signed off. A row that is not met leaves the
verdict SIGNOFF OPEN, with the row in `signoff/pending`. That list also holds what the sign-off does not judge but
the project has not met: the architecture's budgets (CPU time, CI time, headroom, the sum's third harmonic), the
stretch row missed and a row missed at a crossing outside the specification's corners.

The benches are in `benches/`: plain ngspice decks where no search is needed, and Tcl command benches
(`benches/lib/bench.tcl`) where the control current is first searched for the wanted frequency on the analog chain
alone. Transient decks run with KLU, the `.noise` deck of the jitter estimate without it. The phase, wake, start,
code-change and model measurements are the Python package `python/diophase`, with pytest cases in `tests/` and
their inputs in `tests/cases/`.

The phase-domain model is Verilog-A (`model/dp_model.va`), compiled by OpenVAF (`make model`). The `model` bench
and the end of `rot` take its parameters from one transient block run of the ring, array, decoders and limiter at
f_op at the corner (`benches/lib/model.tcl`): each cell's fundamental and third-harmonic phasor at every signed
weight, the I/Q skew, the limiter's delay and the frequency. The model then rebuilds the sum for each code, finds
its rising crossing and gives the 32-code RMS error. `rot` prints the difference from the transistors'
(`model_agreement`), and the `model` bench runs the fixed-seed mismatch samples at every corner.

The logic has a self-checking Icarus testbench against a reference model of the sequencer and decoder, and a reset
test, on the RTL and on the netlist mapped on sky130_fd_sc_hd (`benches/logic.tcl`, `benches/logic/`). `flow/run.tcl`
takes `dp_ctrl` through the kit's stock OpenROAD flow at a 3.33 ns clock and times the routed design with OpenSTA at
the slow and fast Liberty corners with a 5 % derate (`benches/flow.tcl`, `make flow`).

The planted faults are patches in `tests/faults/`, each applied by `signoff` to a copy of the project:

| fault | caught by |
|---|---|
| the limiter's complementary stage with its nfet half crossed | `limiter_am_pm` |
| bit 3's dump driver in the decoder fed from bit 2's nand | `rms_phase_error_model` |
| the array drawn with one steering slot swapped | LVS of `dp_warray.toml` |
| the hold counter cleared to 1, so the hold is one cycle short | `logic_bench` |

These studies run outside CI. `make events-comparison` runs the 32-code transient and the code changes with the logic
as events and as transistors at every corner, at the sign-off's step and a finer one (`studies/events.toml`, recorded
in `doc/events.rst`), and `make cycles-comparison` runs the model's block run with fewer periods a state
(`studies/cycles.toml`, recorded in `doc/failures/ci_time.rst`). `make crossings` runs each block's shortest bench at
the crossings of the specification's ranges (`studies/crossings.toml`, recorded in `doc/crossings.rst`).
`make rot-mismatch` runs the 32-code transient for five fixed-seed mismatch samples at tt (`studies/mismatch.toml`,
recorded in `doc/mismatch.rst`). `make datasheet-runs` makes the datasheet's own runs (`studies/datasheet.toml`), and
`make tuning-curve` runs the ring at eight control currents at each corner (`studies/tuning.toml`) and plots
`doc/plots/tuning.png`.

## Commands

On a fresh machine with the tools of the PDK image (ngspice, OpenVAF, Icarus Verilog, Yosys, OpenROAD and its flow
scripts in `$FLOW_HOME`, Magic, KLayout's Python module in `$PYTHON_EXE`, tclsh, signoff):

    make rot CORNER=tt     # the 32-code proof at typical: builds the logic, the model, the layout and the venv, prints the table, writes the plot
    .ci/run                # installs the system and Python packages, then runs the tests: make test

`make bench BENCH=wake CORNER=ss_cold` runs one bench at one corner, `make layout` draws the array and `make flow`
runs the logic's flow into `build/flow`. After `make signoff`, `make plots` draws the phase error against code at
the three corners and the wake-up at tt into `doc/plots/`, and `make datasheet-table RUN='...'` writes the
datasheet's table of characteristics (`doc/characteristics.rst`) from the run's values.

## Documents

- `doc/datasheet.rst`: the datasheet, with the table of characteristics that `make datasheet-table` generates.
- `doc/design_review.rst`: the review tables, with the bench or test that covers each fault.
- `doc/crossings.rst` and `doc/mismatch.rst`: the two studies outside CI.
- `doc/failures/`: one note for each design failure met, with its cause and fix.
