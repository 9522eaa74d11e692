* pfet mirrors from the bench supply into a pin that sinks current, 1 pF at the pin
* Each size has a subcircuit of its own with w and l written out. Passed as parameters, they leave ngspice every
* bin of the kit's pfet model, which reorders the solver's sums, and quad's phases then move by up to 0.3 deg.

.subckt bench_mirror_w20_l1 PIN SUPPLY current=20u
isource DIODE 0 dc {current}
xdiode DIODE DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
xout PIN DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
cpin PIN 0 1p
.ends bench_mirror_w20_l1

.subckt bench_mirror_w100_l1 PIN SUPPLY current=20u
isource DIODE 0 dc {current}
xdiode DIODE DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xout PIN DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8
cpin PIN 0 1p
.ends bench_mirror_w100_l1

.subckt bench_mirror_w40_l05 PIN SUPPLY current=20u
isource DIODE 0 dc {current}
xdiode DIODE DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout PIN DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
cpin PIN 0 1p
.ends bench_mirror_w40_l05

.subckt bench_mirror_w4_l05 PIN SUPPLY current=20u
isource DIODE 0 dc {current}
xdiode DIODE DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout PIN DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin PIN 0 1p
.ends bench_mirror_w4_l05

.subckt bench_mirror_w4_l1 PIN SUPPLY current=20u
isource DIODE 0 dc {current}
xdiode DIODE DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout PIN DIODE SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpin PIN 0 1p
.ends bench_mirror_w4_l1
