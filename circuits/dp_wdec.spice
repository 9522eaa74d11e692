.subckt dp_wdec VDD VSS PD S M3 M2 M1 M0 G11 G10 G9 G8 G7 G6 G5 G4 G3 G2 G1 G0

* input inverters
XMis_p SB S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ SB drives one nor input a bit, l 0.2 for sleep leakage
XMis_n SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of XMis_p
XMipd_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMis_p
XMipd_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMim0_p MB0 M0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMis_p
XMim0_n MB0 M0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMim1_p MB1 M1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMis_p
XMim1_n MB1 M1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMim2_p MB2 M2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMis_p
XMim2_n MB2 M2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMim3_p MB3 M3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMis_p
XMim3_n MB3 M3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n

* bit 0, 1 unit
XMpos0_p1 pos0_a MB0 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ nor3, three in series, so three times XMis_p
XMpos0_p2 pos0_b S pos0_a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMpos0_p3 pos0_y PD pos0_b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMpos0_n1 pos0_y MB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ in parallel, as XMis_n
XMpos0_n2 pos0_y S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMpos0_n3 pos0_y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMpos0_b1_p pos0_z pos0_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small first stage, as XMis_p
XMpos0_b1_n pos0_z pos0_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMpos0_b2_p G0 pos0_z VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ driver scaled with the 1-unit gate load
XMpos0_b2_n G0 pos0_z VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ half of XMpos0_b2_p
XMneg0_p1 neg0_a MB0 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg0_p2 neg0_b SB neg0_a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg0_p3 neg0_y PD neg0_b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg0_n1 neg0_y MB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg0_n2 neg0_y SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg0_n3 neg0_y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg0_b1_p neg0_z neg0_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b1_p
XMneg0_b1_n neg0_z neg0_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMneg0_b2_p G4 neg0_z VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b2_p
XMneg0_b2_n G4 neg0_z VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_b2_n
XMdmp0_p1 dmp0_y M0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nand2, in parallel, as XMis_p
XMdmp0_p2 dmp0_y PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_p1
XMdmp0_n1 dmp0_y M0 dmp0_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series, so twice XMis_n
XMdmp0_n2 dmp0_m PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_n1
XMdmp0_b1_p dmp0_z dmp0_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b1_p
XMdmp0_b1_n dmp0_z dmp0_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMdmp0_b2_p G8 dmp0_z VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b2_p
XMdmp0_b2_n G8 dmp0_z VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_b2_n

* bit 1, 2 units
XMpos1_p1 pos1_a MB1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMpos1_p2 pos1_b S pos1_a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMpos1_p3 pos1_y PD pos1_b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMpos1_n1 pos1_y MB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMpos1_n2 pos1_y S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMpos1_n3 pos1_y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMpos1_b1_p pos1_z pos1_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b1_p
XMpos1_b1_n pos1_z pos1_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMpos1_b2_p G1 pos1_z VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ driver scaled with the 2-unit gate load
XMpos1_b2_n G1 pos1_z VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half of XMpos1_b2_p
XMneg1_p1 neg1_a MB1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg1_p2 neg1_b SB neg1_a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg1_p3 neg1_y PD neg1_b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg1_n1 neg1_y MB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg1_n2 neg1_y SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg1_n3 neg1_y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg1_b1_p neg1_z neg1_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b1_p
XMneg1_b1_n neg1_z neg1_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMneg1_b2_p G5 neg1_z VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMpos1_b2_p
XMneg1_b2_n G5 neg1_z VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos1_b2_n
XMdmp1_p1 dmp1_y M1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_p1
XMdmp1_p2 dmp1_y PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_p1
XMdmp1_n1 dmp1_y M1 dmp1_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_n1
XMdmp1_n2 dmp1_m PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_n1
XMdmp1_b1_p dmp1_z dmp1_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b1_p
XMdmp1_b1_n dmp1_z dmp1_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMdmp1_b2_p G9 dmp1_z VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMpos1_b2_p
XMdmp1_b2_n G9 dmp1_z VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos1_b2_n

* bit 2, 4 units
XMpos2_p1 pos2_a MB2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMpos2_p2 pos2_b S pos2_a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMpos2_p3 pos2_y PD pos2_b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMpos2_n1 pos2_y MB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMpos2_n2 pos2_y S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMpos2_n3 pos2_y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMpos2_b1_p pos2_z pos2_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b1_p
XMpos2_b1_n pos2_z pos2_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMpos2_b2_p G2 pos2_z VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ driver scaled with the 4-unit gate load
XMpos2_b2_n G2 pos2_z VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half of XMpos2_b2_p
XMneg2_p1 neg2_a MB2 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg2_p2 neg2_b SB neg2_a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg2_p3 neg2_y PD neg2_b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg2_n1 neg2_y MB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg2_n2 neg2_y SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg2_n3 neg2_y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg2_b1_p neg2_z neg2_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b1_p
XMneg2_b1_n neg2_z neg2_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMneg2_b2_p G6 neg2_z VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMpos2_b2_p
XMneg2_b2_n G6 neg2_z VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMpos2_b2_n
XMdmp2_p1 dmp2_y M2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_p1
XMdmp2_p2 dmp2_y PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_p1
XMdmp2_n1 dmp2_y M2 dmp2_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_n1
XMdmp2_n2 dmp2_m PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_n1
XMdmp2_b1_p dmp2_z dmp2_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b1_p
XMdmp2_b1_n dmp2_z dmp2_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMdmp2_b2_p G10 dmp2_z VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMpos2_b2_p
XMdmp2_b2_n G10 dmp2_z VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as XMpos2_b2_n

* bit 3, 8 units
XMpos3_p1 pos3_a MB3 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMpos3_p2 pos3_b S pos3_a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMpos3_p3 pos3_y PD pos3_b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMpos3_n1 pos3_y MB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMpos3_n2 pos3_y S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMpos3_n3 pos3_y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMpos3_b1_p pos3_z pos3_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b1_p
XMpos3_b1_n pos3_z pos3_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMpos3_b2_p G3 pos3_z VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ driver scaled with the 8-unit gate load
XMpos3_b2_n G3 pos3_z VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of XMpos3_b2_p
XMneg3_p1 neg3_a MB3 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg3_p2 neg3_b SB neg3_a VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg3_p3 neg3_y PD neg3_b VDD sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as XMpos0_p1
XMneg3_n1 neg3_y MB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg3_n2 neg3_y SB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg3_n3 neg3_y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMpos0_n1
XMneg3_b1_p neg3_z neg3_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMpos0_b1_p
XMneg3_b1_n neg3_z neg3_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ as XMis_n
XMneg3_b2_p G7 neg3_z VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ as XMpos3_b2_p
XMneg3_b2_n G7 neg3_z VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as XMpos3_b2_n
XMdmp3_p1 dmp3_y M3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_p1
XMdmp3_p2 dmp3_y PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_p1
XMdmp3_n1 dmp3_y M3 dmp3_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XMdmp0_n1
* The five lines below stay as they are, since tests/faults/decoder_bit3_dump_from_bit2.patch must match
* them. Their devices are as XMdmp0_n1, XMpos0_b1_p, XMis_n, XMpos3_b2_p and XMpos3_b2_n.
XMdmp3_n2 dmp3_m PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdmp3_b1_p dmp3_z dmp3_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdmp3_b1_n dmp3_z dmp3_y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMdmp3_b2_p G11 dmp3_z VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ driver scaled with the 8-unit gate load
XMdmp3_b2_n G11 dmp3_z VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate line wires at 0.1 fF/um of metal, 40 um each
CW_g0 G0 VSS 4f
CW_g1 G1 VSS 4f
CW_g2 G2 VSS 4f
CW_g3 G3 VSS 4f
CW_g4 G4 VSS 4f
CW_g5 G5 VSS 4f
CW_g6 G6 VSS 4f
CW_g7 G7 VSS 4f
CW_g8 G8 VSS 4f
CW_g9 G9 VSS 4f
CW_g10 G10 VSS 4f
CW_g11 G11 VSS 4f
.ends dp_wdec
