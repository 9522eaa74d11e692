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

The weighting array is drawn and simulated from its extraction (capacitance only). Every other block is on its
schematic. No figure comes from the model, which is not built yet. Corners are the specification's: tt (1.8 V,
27 C), ss_cold (1.62 V, -20 C, high R and C) and ff_hot (1.98 V, 85 C, low R and C). The runs are named in the last
column:

- CI: the `signoff run` of `.ci/run` on a clean clone of commit ec9adcf, one ngspice thread a run.
- sim: one `signoff sim signoff/diophase.toml BENCH --corner CORNER` run of the same circuits (the limiter's final
  netlist), made while the circuits were finished.

That CI run did not finish cleanly. It shared the machine with six mismatch transients, and two of the three
32-code transients (tt and ss_cold) and `fmax` at ss_cold were stopped by the bench's time limit before they printed. The ss_cold figures
of `rot` come from a single run, and tt from one `make rot CORNER=tt` of the final circuits, which also wrote
`doc/plots/rot_error_tt.png`. `quad` failed in that run on a bench fault that is mended since (see
`doc/failures/quad_window.rst`), and its 24 samples have not run again.

| row | limit | tt | ss_cold | ff_hot | bench, run |
|---|---|---|---|---|---|
| tuning_low (highest of -20 and 85 C) | <= 200 MHz | 81.9 | 56.2 | 123.3 | tune, CI |
| tuning_high (lowest of -20 and 85 C) | >= 300 MHz | 475.7 | 350.5 | 646.8 | tune, CI |
| rms_phase_error | <= 3 deg | 1.48 | 1.80 | 1.27 | rot: tt `make rot`, ss_cold sim, ff_hot CI |
| function_typical, function_corners (largest error) | <= 5.625 deg | 2.75 | 2.69 | 2.19 | rot, as above |
| duty_cycle (stretch) | 47 to 53 % | 49.8 | 49.3 | 50.3 | rot, as above |
| wcell_phase_turn | <= 2 deg | 1.25 | 1.32 | 1.12 | wcell, CI |
| quadrature_error, mean -+ 3 sigma of 24 samples | -4 to 4 deg | not met (pending) | | | quad, CI |
| wakeup_time at 200 MHz | <= 1000 ns | 377.7 | 384.1 | 369.6 | wake, CI |
| pd_current | <= 2 uA | | | 0.055 | pd, CI |
| active_power at 250 MHz | <= 12 mW | 7.33 | | | power, CI |
| limiter_startup | <= 100 ns | 30.8 | 40.3 | 23.0 | lstart, CI |
| limiter_loop_margin | >= 45 deg | 70.9 | 69.1 | 76.0 | lloop, CI |
| limiter_am_pm (own row, +-4 % of the sum's amplitude) | <= 0.27 deg | 0.093 | 0.211 | 0.002 | lamp, CI |
| code_change_cycles_lost (own row, 300 MHz) | 0 | 0 | 0 | 0 | fmax: tt and ff_hot CI, ss_cold sim |
| top_frequency_pulses | 0 | 0 | 0 | 0 | fmax, as above |
| top_frequency_first_pulse | >= 0.9 | 1.004 | 1.002 | 0.995 | fmax, as above |
| top_frequency_hold (I-tap cycles, release to RDY) | >= 64 | 80 | 80 | 76 | fmax, as above |
| period_jitter (stretch, an estimate from .noise at 200 MHz) | <= 3 ps | 2.59 | 2.41 | **3.24** | jitter, CI |

Figures printed beside the rows:

| figure | tt | ss_cold | ff_hot | bench, run |
|---|---|---|---|---|
| 3rd harmonic at the sum (budget <= -30 dBc) | -37.5 dBc | -35.7 dBc | -39.3 dBc | wcell, CI |
| largest gain error against m/15 | 1.21 % | 1.03 % | 1.29 % | wcell, CI |
| array tail Vds margin over 0.25 V | 83 mV | 58 mV | 113 mV | wcell, CI |
| ring tail Vds at 200 uA, -20 C (budget >= 0.25 V) | 0.33 V | **0.16 V** | 0.54 V | tune, CI |
| ring start after release | 1.16 ns | 1.82 ns | 0.87 ns | wake, CI |
| bias line VBN_W settled after release | 70.7 ns | 78.4 ns | 62.7 ns | wake, CI |
| sums' common-mode step at a code change | 2.8 mV | 7.1 mV | 1.4 mV | fmax, as above |
| phase settled within 1 deg after a code change | 33.6 ns | 83.2 ns | not told (edges scatter) | fmax, as above |
| ICTL for 250 MHz | 82.4 uA | 122.3 uA | 57.6 uA | rot, CI |

The phase rows at ss_cold, which the first cut missed (3.93 deg rms, 8.36 deg worst), are met after two repairs:
the dump split across both sums, so a code change no longer moves the sums' common mode, and a limiter whose delay
no longer follows its input's amplitude. The per-code error at tt is plotted in `doc/plots/rot_error_tt.png`.

The weighting cell's phase turn grew from about 0.4 to about 1.2 deg with the split dump, because every unit now
sits on the sums and the units shared between the two sums load them more at low codes. At the crossing with high R
and C it reaches 2.01 deg (`doc/crossings.rst`). The ring tail headroom at ss_cold misses the architecture's
budget but not its row. Both stand in `signoff/pending` with the other open items.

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
