.subckt dp_lim_core VDD VSS SUM_P SUM_N PD EN CLK_INT OUT BIAS TAIL
* power-down control
xmpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, drives only switch gates
xmpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, static

* input coupling and bias
xcp SUM_P INP sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ about 150 fF, three times the pair gates so 70 % of the swing arrives
xcn SUM_N INN sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ matches xcp
xrp INP TAIL VSS sky130_fd_pr__res_high_po_0p35 l=86  $ about 80 kohm, high-pass corner near 10 MHz
xrn INN TAIL VSS sky130_fd_pr__res_high_po_0p35 l=86  $ matches xrp

* self-biased complementary stage
xmtp PT TAIL VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58  $ four times the nmos tail, the pmos is far weaker at ss_cold
xmbp BIAS INN PT VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ 4:1 to the nmos so the halves balance near threshold
xmop X INP PT VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ matches mbp
xmbn BIAS INN NT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 4:1 with its pmos partner
xmon X INP NT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches mbn
xmtn NT TAIL NS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ twice a pair device, triode at its self-bias point
xmsw NS PDB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as wide as the tail so its drop stays near 10 mV

* sleep clamps
xmct TAIL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ carries no current, only parks the line
xmcx X PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ carries no current, parks X high so CLK_INT is low

* restoring inverter
* X is ac-coupled and re-biased at the stage's own bias point, so the inverter slices X at its mean and
* the duty no longer depends on the trip point of a plain inverter at each corner.
xcr X Y sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ about 70 fF, eight times the inverter gate
xrr Y TAIL VSS sky130_fd_pr__res_high_po_0p35 l=170  $ about 160 kohm from the self-bias point
xmrp CLK_INT Y VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 50 fF of clock pins and wire
xmrn CLK_INT Y VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2:1 puts the trip at the stage's bias point across corners

* output gate
xmgp1 NA CLK_INT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ small, it only drives the first taper stage
xmgp2 NA EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgn1 NA CLK_INT NM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgn2 NM EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tapered driver
xmdp1 D1 NA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ taper of three
xmdn1 D1 NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdp2 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.18 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ taper of three
xmdn2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmdp3 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8 w=35 l=0.18 ad=10.15 as=10.15 pd=70.58 ps=70.58  $ about 100 ohm into the tree, trimmed for duty
xmdn3 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ matches the pull-up

* wire estimates at 0.1 fF per um of metal
cwx X VSS 2f  $ 20 um
cwclk CLK_INT VSS 5f  $ 50 um to the pin
cwout OUT VSS 5f  $ 50 um to the pin
.ends

* the bias node is split in dp_lim_core so the loop bench can open it without copying devices
.subckt dp_lim VDD VSS SUM_P SUM_N PD EN CLK_INT OUT
xcore VDD VSS SUM_P SUM_N PD EN CLK_INT OUT BIAS BIAS dp_lim_core
.ends
