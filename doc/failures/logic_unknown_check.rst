Known weights read as unknown in the logic bench
================================================

The first run of the logic bench on the RTL (``dp_ctrl_tb`` under ``vvp``, run by hand in a scratch folder before
``benches/logic.tcl`` existed) gave 154 mismatches in ``hold_count``, every one with the design's weights read as
unknown while the waveform showed SI, MI, SQ and MQ at code 0.

Cause
-----

The weights are read through an automatic function that returned a marker value for an x or z input, tested
with ``$isunknown``. Icarus Verilog 13 keeps the first result of ``$isunknown`` inside an automatic function, so
once the inputs had been unknown at time 0 every later call returned the marker. A short test with an unknown,
then a known input showed the same.

Fix
---

The function finds unknown bits by reduction (``(^{sign, magnitude}) === 1'bx``), and the bench gave 0 mismatches
on the RTL and on the mapped netlist. Mutants of the RTL (hold one cycle short, samples loaded without agreement,
a wrong table entry, a wrong sign) each still give mismatches.
