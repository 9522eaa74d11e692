# Diophase

Diophase is a hard macro on SKY130 for indirect time-of-flight image sensors. A power-gated quadrature ring
oscillator feeds its I and Q taps to two Gilbert-cell weighting cells whose outputs are summed, so the 200 to
300 MHz pixel demodulation clock can be placed at any of 32 phases 11.25 deg apart. The macro sleeps between frames.

```
ICTL, IREF -> dp_bias -> dp_ring (I, Q taps) -> dp_warray (weights from dp_wdec x2) -> dp_lim -> OUT
                                                        ^                               |
                                    PH[4:0], PD -> dp_ctrl (wake sequencer, decoder) <- CLK_INT
```

## Status

This is a first cut in progress. The blocks exist as hand-written SPICE in `circuits/`, the control logic as
SystemVerilog in `rtl/`, and the phase and wake measurements as a Python package with pytest tests. No bench has
run on the transistors yet, so there is no figure to report: every row of the specification stands in
`signoff/pending` with its reason. The SPICE writer for the synthesised logic (`scripts/ctrl_spice.tcl`) is not
built yet, so `make` and CI fail at present.

| row | view | corner | figure | run |
|---|---|---|---|---|
| every row | schematic | all | none yet | none |

## Tools

`signoff` is a tool the project needs: it runs the benches of `signoff/diophase.toml` at every corner and judges
each figure against the specification. Only a last line of SIGNOFF PASS is signed off. Besides it, ngspice,
Yosys with `read_slang`, tclsh with tcllib and Python 3 with NumPy, Matplotlib and pytest are used.

## Commands

    make rot CORNER=tt     # the 32-code proof at typical, its table and plot
    .ci/run                # installs what is used, then runs the test command, make test
