.subckt dp_lim VDD VSS SUM_P SUM_N PD EN CLK_INT OUT

* sleep control
XMipd_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMipd_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ac coupling, inputs at the stage's own bias point
XCI_p SUM_P in_p sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ 150 fF, 15 MHz corner with the bias resistor
XCI_n SUM_N in_n sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ matched to its partner
XRI_p bias in_p VSS sky130_fd_pr__res_high_po_0p35 l=80  $ about 73 kohm
XRI_n bias in_n VSS sky130_fd_pr__res_high_po_0p35 l=80  $ matched to its partner

* self-biased complementary stage
XMp_t top bias VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ tail, gate on the self-bias node
XMp_a bias in_p top VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ pair, twice the nmos width for equal drive
XMp_b stage in_n top VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMn_a bias in_p bottom VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ pair
XMn_b stage in_n bottom VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMn_t bottom bias sw VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ tail
XMn_s sw PDB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6  $ sleep switch, small drop
* In sleep the switch opens the stack and the clamps park both drain nodes high.
XMc_b bias PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp
XMc_s stage PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp, CLK_INT low in sleep

* restoring inverter
XMr1_p CLK_INT stage VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives the logic's clock net, about 15 clock pins
XMr1_n CLK_INT stage VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output gate and tapered driver
XMg_a gated CLK_INT VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ nand2
XMg_b gated EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg_c gated CLK_INT g_m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg_d g_m EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd1_p d1 gated VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ taper of about 4
XMd1_n d1 gated VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMd2_p d2 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.6 ps=30.6
XMd2_n d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 ad=2.17 as=2.17 pd=15.6 ps=15.6
XMd3_p OUT d2 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=121 ps=121  $ drives the 1 pF tree at 300 MHz
XMd3_n OUT d2 VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6

* wire estimates at 0.1 fF/um of metal
CW_clk CLK_INT VSS 5f
CW_out OUT VSS 10f
.ends dp_lim
