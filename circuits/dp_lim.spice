.subckt dp_lim_core VDD VSS SUM_P SUM_N VBN_W VB_IN PD EN CLK_INT OUT BIAS TAIL

* sleep inverter
xmpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives switch and clamp gates only, l 0.2 for sleep leakage
xmpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width

* pre-amplifier
* The gates sit at VB_IN like the array's pairs, so the pair sleeps with them when VB_IN is parked low.
xcgp SUM_P GP sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ about 150 fF, 0.9 of the sum reaches the gate
xcgn SUM_N GN sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ as xcgp
xrgp GP VB_IN VSS sky130_fd_pr__res_high_po_0p35 l=86  $ about 80 kohm, 13 MHz corner
xrgn GN VB_IN VSS sky130_fd_pr__res_high_po_0p35 l=86  $ as xrgp
xmap AN GP AT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 100 uA a side, wide and short for gm
xman AP GN AT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ as xmap
xmat AT VBN_W VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8  $ ten fingers of the 2/0.5 reference, 200 uA
xrap VDD AP VSS sky130_fd_pr__res_high_po_0p69 l=7  $ about 3.4 kohm, keeps AP high enough for the next tail
xran VDD AN VSS sky130_fd_pr__res_high_po_0p69 l=7  $ as xrap

* limiting stage
xmlp BN AP LT VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ 150 uA a side, fully steered by the pre-amplifier's swing
xmln BP AN LT VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ as xmlp
xmls LT PDB LS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ its gates stay high in sleep, so the tail is opened
xmlt LS VBN_W VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7  $ 300 uA
xrlp VDD BP VSS sky130_fd_pr__res_high_po_0p69 l=2  $ about 1 kohm, 0.15 V drop: a deeper swing drives the next nfet half into triode
xrln VDD BN VSS sky130_fd_pr__res_high_po_0p69 l=2  $ as xrlp

* complementary stage
* The nfet half is dc-coupled on a tail of its own and the pfet half is coupled and biased at the self-bias
* point, so both halves run in strong inversion at 1.62 V and -20 C, where a shared gate level starves them.
xcip BP INP sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ as xcgp
xcin BN INN sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ as xcgp
xrip INP TAIL VSS sky130_fd_pr__res_high_po_0p35 l=86  $ as xrgp
xrin INN TAIL VSS sky130_fd_pr__res_high_po_0p35 l=86  $ as xrgp
* The pfet half carries the nfet half's 200 uA, since the two share their drains. Its pair xmbp and xmop is six
* times the nfet pair xmbn and xmon (4/0.15, 100 uA a side) for the pfet's weaker drive, and its tail xmtp is as
* wide as the pair together. The stage has no Vds in sleep, so its pfets keep l 0.15. These seven lines stay as
* they are, since tests/faults/limiter_crossed_nfet_half.patch must match them.
xmtp PT TAIL VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmbp BIAS INN PT VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmop X INP PT VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmbn BIAS BN NT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmon X BP NT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns NT PDB NS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ BP and BN rise to VDD in sleep
xmtn NS VBN_W VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8  $ 200 uA

* sleep clamps
xmct TAIL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ only parks TAIL in sleep
xmcx X PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ parks X high so CLK_INT is low, as xmct

* restoring inverter, biased at its own threshold by a shorted replica
* The replica repeats the inverter finger for finger: a narrower one sits about 30 mV off through the
* narrow-width shift of the threshold, which is a slicing offset at Y.
xcr X Y sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ about 70 fF
xrr Y TRIP VSS sky130_fd_pr__res_high_po_0p35 l=86  $ about 80 kohm
xmrp R Y VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ two fingers of 3/0.18, l 0.18 with 25 % more width for sleep leakage
xmrn R Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ two fingers of 1/0.15
xmqp TRIP TRIP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16  $ as xmrp
xmqn TRIP TRIP QS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ as xmrn
* In sleep TRIP is held at VDD with the replica's nfet path open. Cut only at its foot, the replica would let
* TRIP float a few hundred mV below VDD and the restoring pfet leak.
xmqs QS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as wide as xmqn to keep its drop small
xmqc TRIP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds TRIP at VDD in sleep, as xmct

* clock buffer for the logic's clock pins
xmkp1 KB R VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ one finger of xmrp, a light load on R
xmkn1 KB R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of xmrn
xmkp2 CLK_INT KB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about three times xmkp1, into the logic's clock pins
xmkn2 CLK_INT KB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three times xmkn1

* enable latch, open while R is low
* EN leaves the logic's rising-edge count flop, so it moves in R's high phase or early in its low phase. Held here
* while R is high, it opens the output gate only in a low phase, and the first released pulse is whole; EN has a
* whole period to arrive instead of half of one. In sleep R is parked low, so the latch is open and follows EN,
* which the logic clears. The latch drives only the gate's two EN inputs, so its devices are near minimum size.
xmlkp RB R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ R's complement for the clocked stages, twice xmlkn
xmlkn RB R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum width
xmlip1 LI EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ input stage, on while R is low, as xmlkp
xmlip2 LB R LI VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as xmlkp
xmlin2 LB RB LJ VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmlkn
xmlin1 LJ EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmlkn
xmlfp1 LF EG VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ feedback stage, on while R is high, minimum width
xmlfp2 LB RB LF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmlfp1
xmlfn2 LB R LG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmlkn
xmlfn1 LG EG VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as xmlkn
xmlop EG LB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ into the gate's 5 um of EN gates
xmlon EG LB VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ with xmlop, into the same gates

* output gate
xmgp1 NA R VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ nand2, sized with the series nfets for equal rise and fall
xmgp2 NA EG VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as xmgp1
xmgn1 NA R NM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ in series, sized with xmgp1
xmgn2 NM EG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as xmgn1

* tapered driver
xmdp1 D1 NA VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=0.18 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ taper of about 3.4 a stage, l 0.18 with 25 % more width for sleep leakage
xmdn1 D1 NA VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98  $ with xmdp1 for equal rise and fall
xmdp2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ about 3.4 times xmdp1
xmdn2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78  $ three times xmdn1
xmdp3 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.18 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ about 3.3 times xmdp2, into the tree
xmdn3 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ with xmdp3 for equal rise and fall into the tree

* wire estimates at 0.1 fF per um of metal
cwap AP VSS 2f
cwan AN VSS 2f
cwbp BP VSS 3f
cwbn BN VSS 3f
cwx X VSS 2f
cwclk CLK_INT VSS 5f
cwout OUT VSS 5f
.ends

* the bias node is split in dp_lim_core so the loop bench can open it without copying devices
.subckt dp_lim VDD VSS SUM_P SUM_N VBN_W VB_IN PD EN CLK_INT OUT
xcore VDD VSS SUM_P SUM_N VBN_W VB_IN PD EN CLK_INT OUT BIAS BIAS dp_lim_core
.ends
