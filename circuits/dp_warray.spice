.subckt dp_warray VDD VSS P0 N0 P1 N1 P2 N2 P3 N3 VBN_W VB_IN
+ GI11 GI10 GI9 GI8 GI7 GI6 GI5 GI4 GI3 GI2 GI1 GI0
+ GQ11 GQ10 GQ9 GQ8 GQ7 GQ6 GQ5 GQ4 GQ3 GQ2 GQ1 GQ0 SUM_P SUM_N

* tap dividers and gate bias
XCT_ip P0 i_gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ top of about 3.9:1 divider, 60 fF
XCB_ip i_gp VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ bottom, 151 fF, keeps pair input below its overdrive
XR1_ip VB_IN i_gp VSS sky130_fd_pr__res_high_po_0p35 l=50  $ about 48 kohm, 10 ns with the divider, a common 1.8 deg lead at 250 MHz
XCT_in N0 i_gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ top of about 3.9:1 divider, 60 fF
XCB_in i_gn VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ bottom, 151 fF, keeps pair input below its overdrive
XR1_in VB_IN i_gn VSS sky130_fd_pr__res_high_po_0p35 l=50  $ about 48 kohm, 10 ns with the divider, a common 1.8 deg lead at 250 MHz
XCT_d1p P1 d1_gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ top of about 3.9:1 divider, 60 fF
XCB_d1p d1_gp VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ bottom, 151 fF, keeps pair input below its overdrive
XR1_d1p VB_IN d1_gp VSS sky130_fd_pr__res_high_po_0p35 l=50  $ about 48 kohm, 10 ns with the divider, a common 1.8 deg lead at 250 MHz
XCT_d1n N1 d1_gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ top of about 3.9:1 divider, 60 fF
XCB_d1n d1_gn VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ bottom, 151 fF, keeps pair input below its overdrive
XR1_d1n VB_IN d1_gn VSS sky130_fd_pr__res_high_po_0p35 l=50  $ about 48 kohm, 10 ns with the divider, a common 1.8 deg lead at 250 MHz
XCT_qp P2 q_gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ top of about 3.9:1 divider, 60 fF
XCB_qp q_gp VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ bottom, 151 fF, keeps pair input below its overdrive
XR1_qp VB_IN q_gp VSS sky130_fd_pr__res_high_po_0p35 l=50  $ about 48 kohm, 10 ns with the divider, a common 1.8 deg lead at 250 MHz
XCT_qn N2 q_gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ top of about 3.9:1 divider, 60 fF
XCB_qn q_gn VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ bottom, 151 fF, keeps pair input below its overdrive
XR1_qn VB_IN q_gn VSS sky130_fd_pr__res_high_po_0p35 l=50  $ about 48 kohm, 10 ns with the divider, a common 1.8 deg lead at 250 MHz
XCT_d3p P3 d3_gp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ top of about 3.9:1 divider, 60 fF
XCB_d3p d3_gp VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ bottom, 151 fF, keeps pair input below its overdrive
XR1_d3p VB_IN d3_gp VSS sky130_fd_pr__res_high_po_0p35 l=50  $ about 48 kohm, 10 ns with the divider, a common 1.8 deg lead at 250 MHz
XCT_d3n N3 d3_gn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5  $ top of about 3.9:1 divider, 60 fF
XCB_d3n d3_gn VSS sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7  $ bottom, 151 fF, keeps pair input below its overdrive
XR1_d3n VB_IN d3_gn VSS sky130_fd_pr__res_high_po_0p35 l=50  $ about 48 kohm, 10 ns with the divider, a common 1.8 deg lead at 250 MHz

* input pairs and tails
* The pair half driven from N drains the P-side steering groups, so a positive weight keeps SUM_P in phase with P.
XMP_in i_dp i_gn i_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.45 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pair, overdrive above the 0.25 V peak input, WL 5.4 um2 for offset
XMP_ip i_dn i_gp i_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.45 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pair, matched to its partner
XMT_i i_tail VBN_W VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=14.5 as=14.5 pd=114.5 ps=114.5  $ tail, 25 fingers of the 2/0.5 bias diode, 500 uA
XMP_d1n VDD d1_gn d1_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.45 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pair, overdrive above the 0.25 V peak input, WL 5.4 um2 for offset
XMP_d1p VDD d1_gp d1_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.45 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pair, matched to its partner
XMT_d1 d1_tail VBN_W VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=14.5 as=14.5 pd=114.5 ps=114.5  $ tail, 25 fingers of the 2/0.5 bias diode, 500 uA
XMP_qn q_dp q_gn q_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.45 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pair, overdrive above the 0.25 V peak input, WL 5.4 um2 for offset
XMP_qp q_dn q_gp q_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.45 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pair, matched to its partner
XMT_q q_tail VBN_W VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=14.5 as=14.5 pd=114.5 ps=114.5  $ tail, 25 fingers of the 2/0.5 bias diode, 500 uA
XMP_d3n VDD d3_gn d3_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.45 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pair, overdrive above the 0.25 V peak input, WL 5.4 um2 for offset
XMP_d3p VDD d3_gp d3_tail VSS sky130_fd_pr__nfet_01v8 w=12 l=0.45 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ pair, matched to its partner
XMT_d3 d3_tail VBN_W VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=14.5 as=14.5 pd=114.5 ps=114.5  $ tail, 25 fingers of the 2/0.5 bias diode, 500 uA

* steering groups, one of three on in each
* The dump is split across both sums, so each sum carries half of both tails at every code.
XMS_ipp0 SUM_P GI0 i_dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 finger of 4/0.5, long for share vs vds
XMS_ipn0 SUM_N GI4 i_dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 units, sign swap
XMS_ipdp0 SUM_P GI8 i_dp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half a 1-unit dump, 2/0.5 so the group keeps its binary share
XMS_ipdn0 SUM_N GI8 i_dp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ its partner on the other sum
XMS_inp0 SUM_N GI0 i_dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 units
XMS_inn0 SUM_P GI4 i_dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 units, sign swap
XMS_indp0 SUM_P GI8 i_dn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half a 1-unit dump, 2/0.5 so the group keeps its binary share
XMS_indn0 SUM_N GI8 i_dn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ its partner on the other sum
XMS_ipp1 SUM_P GI1 i_dp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 2 fingers of 4/0.5, long for share vs vds
XMS_ipn1 SUM_N GI5 i_dp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 2 units, sign swap
XMS_ipdp1 SUM_P GI9 i_dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of 2 units, 1 finger of 4/0.5 like the steered units
XMS_ipdn1 SUM_N GI9 i_dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ its partner on the other sum
XMS_inp1 SUM_N GI1 i_dn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 2 units
XMS_inn1 SUM_P GI5 i_dn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 2 units, sign swap
XMS_indp1 SUM_P GI9 i_dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of 2 units, 1 finger of 4/0.5 like the steered units
XMS_indn1 SUM_N GI9 i_dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ its partner on the other sum
XMS_ipp2 SUM_P GI2 i_dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ 4 fingers of 4/0.5, long for share vs vds
XMS_ipn2 SUM_N GI6 i_dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ 4 units, sign swap
XMS_ipdp2 SUM_P GI10 i_dp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ half of 4 units, 2 fingers of 4/0.5 like the steered units
XMS_ipdn2 SUM_N GI10 i_dp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ its partner on the other sum
XMS_inp2 SUM_N GI2 i_dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ 4 units
XMS_inn2 SUM_P GI6 i_dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ 4 units, sign swap
XMS_indp2 SUM_P GI10 i_dn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ half of 4 units, 2 fingers of 4/0.5 like the steered units
XMS_indn2 SUM_N GI10 i_dn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ its partner on the other sum
XMS_ipp3 SUM_P GI3 i_dp VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 8 fingers of 4/0.5, long for share vs vds
XMS_ipn3 SUM_N GI7 i_dp VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 8 units, sign swap
XMS_ipdp3 SUM_P GI11 i_dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ half of 8 units, 4 fingers of 4/0.5 like the steered units
XMS_ipdn3 SUM_N GI11 i_dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ its partner on the other sum
XMS_inp3 SUM_N GI3 i_dn VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 8 units
XMS_inn3 SUM_P GI7 i_dn VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 8 units, sign swap
XMS_indp3 SUM_P GI11 i_dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ half of 8 units, 4 fingers of 4/0.5 like the steered units
XMS_indn3 SUM_N GI11 i_dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ its partner on the other sum
XMS_qpp0 SUM_P GQ0 q_dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 finger of 4/0.5, long for share vs vds
XMS_qpn0 SUM_N GQ4 q_dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 units, sign swap
XMS_qpdp0 SUM_P GQ8 q_dp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half a 1-unit dump, 2/0.5 so the group keeps its binary share
XMS_qpdn0 SUM_N GQ8 q_dp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ its partner on the other sum
XMS_qnp0 SUM_N GQ0 q_dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 units
XMS_qnn0 SUM_P GQ4 q_dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 units, sign swap
XMS_qndp0 SUM_P GQ8 q_dn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half a 1-unit dump, 2/0.5 so the group keeps its binary share
XMS_qndn0 SUM_N GQ8 q_dn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ its partner on the other sum
XMS_qpp1 SUM_P GQ1 q_dp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 2 fingers of 4/0.5, long for share vs vds
XMS_qpn1 SUM_N GQ5 q_dp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 2 units, sign swap
XMS_qpdp1 SUM_P GQ9 q_dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of 2 units, 1 finger of 4/0.5 like the steered units
XMS_qpdn1 SUM_N GQ9 q_dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ its partner on the other sum
XMS_qnp1 SUM_N GQ1 q_dn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 2 units
XMS_qnn1 SUM_P GQ5 q_dn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 2 units, sign swap
XMS_qndp1 SUM_P GQ9 q_dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half of 2 units, 1 finger of 4/0.5 like the steered units
XMS_qndn1 SUM_N GQ9 q_dn VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ its partner on the other sum
XMS_qpp2 SUM_P GQ2 q_dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ 4 fingers of 4/0.5, long for share vs vds
XMS_qpn2 SUM_N GQ6 q_dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ 4 units, sign swap
XMS_qpdp2 SUM_P GQ10 q_dp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ half of 4 units, 2 fingers of 4/0.5 like the steered units
XMS_qpdn2 SUM_N GQ10 q_dp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ its partner on the other sum
XMS_qnp2 SUM_N GQ2 q_dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ 4 units
XMS_qnn2 SUM_P GQ6 q_dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ 4 units, sign swap
XMS_qndp2 SUM_P GQ10 q_dn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ half of 4 units, 2 fingers of 4/0.5 like the steered units
XMS_qndn2 SUM_N GQ10 q_dn VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ its partner on the other sum
XMS_qpp3 SUM_P GQ3 q_dp VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 8 fingers of 4/0.5, long for share vs vds
XMS_qpn3 SUM_N GQ7 q_dp VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 8 units, sign swap
XMS_qpdp3 SUM_P GQ11 q_dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ half of 8 units, 4 fingers of 4/0.5 like the steered units
XMS_qpdn3 SUM_N GQ11 q_dp VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ its partner on the other sum
XMS_qnp3 SUM_N GQ3 q_dn VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 8 units
XMS_qnn3 SUM_P GQ7 q_dn VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 8 units, sign swap
XMS_qndp3 SUM_P GQ11 q_dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ half of 8 units, 4 fingers of 4/0.5 like the steered units
XMS_qndn3 SUM_N GQ11 q_dn VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32  $ its partner on the other sum

* shared load
XRL_p VDD SUM_P VSS sky130_fd_pr__res_high_po_1p41 l=3  $ about 0.97 kohm, trough at 22 units stays above vdd - vt of the units
XRL_n VDD SUM_N VSS sky130_fd_pr__res_high_po_1p41 l=3  $ matched to its partner
XCL_p VDD SUM_P sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4  $ 220 fF, the drawn wiring and the dump drains carry the rest of the summing pole
XCL_n VDD SUM_N sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4  $ matched to its partner

.ends dp_warray
