.subckt dp_ring VDD VSS VBN_R PD P0 N0 P1 N1 P2 N2 P3 N3

* sleep control
XMI_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small, drives only the switch gates
XMI_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* load bias replica, a quarter of a stage
XMR_l VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ both load halves of one side at a quarter of the width
XMR_t VCP VBN_R r_sw VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ quarter of a stage tail
XMR_s r_sw PDB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ sleep switch, 30 mV at its current
XCR VCP VDD sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ holds vcp against the loads' gate kick-back

* stage 0, fed crossed from stage 3
XM0_a N0 N3 s0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ pair, wl 3 um2 keeps tap offset near 0.4 deg sigma
XM0_b P0 P3 s0 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ matched to its partner
XM0_pd P0 P0 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ symmetric load diode, wl 3 um2
XM0_pb P0 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ symmetric load bias half
XM0_nd N0 N0 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM0_nb N0 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM0_t s0 VBN_R t0 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ tail, 4x the pin diode, long for output resistance
XM0_s t0 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ sleep switch, 30 mV at 800 uA

* stage 1
XM1_a N1 P0 s1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ pair, wl 3 um2 keeps tap offset near 0.4 deg sigma
XM1_b P1 N0 s1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ matched to its partner
XM1_pd P1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ symmetric load diode, wl 3 um2
XM1_pb P1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ symmetric load bias half
XM1_nd N1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM1_nb N1 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM1_t s1 VBN_R t1 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ tail, 4x the pin diode, long for output resistance
XM1_s t1 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ sleep switch, 30 mV at 800 uA

* stage 2
XM2_a N2 P1 s2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ pair, wl 3 um2 keeps tap offset near 0.4 deg sigma
XM2_b P2 N1 s2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ matched to its partner
XM2_pd P2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ symmetric load diode, wl 3 um2
XM2_pb P2 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ symmetric load bias half
XM2_nd N2 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM2_nb N2 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM2_t s2 VBN_R t2 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ tail, 4x the pin diode, long for output resistance
XM2_s t2 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ sleep switch, 30 mV at 800 uA

* stage 3
XM3_a N3 P2 s3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ pair, wl 3 um2 keeps tap offset near 0.4 deg sigma
XM3_b P3 N2 s3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6  $ matched to its partner
XM3_pd P3 P3 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ symmetric load diode, wl 3 um2
XM3_pb P3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6  $ symmetric load bias half
XM3_nd N3 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM3_nb N3 VCP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM3_t s3 VBN_R t3 VSS sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ tail, 4x the pin diode, long for output resistance
XM3_s t3 PDB VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6  $ sleep switch, 30 mV at 800 uA

* start kick
* PD falling pulls P1 down through the first cap, so the ring leaves its balanced state at once.
XCK_p PD P1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ about 20 fF, a 0.2 V kick on the tap
XCK_n N1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ equal load on the partner

* wire estimates at 0.1 fF/um of metal
CW_p0 P0 VSS 4f
CW_n0 N0 VSS 4f
CW_p1 P1 VSS 4f
CW_n1 N1 VSS 4f
CW_p2 P2 VSS 4f
CW_n2 N2 VSS 4f
CW_p3 P3 VSS 4f
CW_n3 N3 VSS 4f
.ends dp_ring
