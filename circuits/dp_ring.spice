.subckt dp_ring_stage VDD VSS IP IN OP ON VCP VBN_R PDB
xa ON IP S VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wl 3 um2 for tap offset, short for headroom
xb OP IN S VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xa
xs S PDB T VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ under 10 mV at 200 uA
xt T VBN_R VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 1.25x the ictl reference, wide for 0.1 V vdsat
xdp OP OP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shortest l has the lowest vt, wl 3 um2
xcp OP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ equal to the diode for a symmetric load
xdn ON ON VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xdp
xcn ON VCP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xcp
.ends dp_ring_stage

.subckt dp_ring VDD VSS VBN_R PD P0 N0 P1 N1 P2 N2 P3 N3

* sleep inverter
xpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives eight switch gates only
xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* stages, the last crossed into the first
x0 VDD VSS N3 P3 P0 N0 VCP VBN_R PDB dp_ring_stage
x1 VDD VSS P0 N0 P1 N1 VCP VBN_R PDB dp_ring_stage
x2 VDD VSS P1 N1 P2 N2 VCP VBN_R PDB dp_ring_stage
x3 VDD VSS P2 N2 P3 N3 VCP VBN_R PDB dp_ring_stage

* replica half stage for vcp
* It runs at half width and the same density, so VCP sits at the low level of a fully steered output.
xrt RT VBN_R VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ half a tail
xrs RS PDB RT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a switch
xra VCP VDD RS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a pair device, fully steered
xrd VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a diode load
xrc VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half a biased load, its gate on vcp

* start kick
* PD falling pulls P1 down through xk1 while N1 only sees an equal cap, so the ring leaves its balanced state.
xk1 PD P1 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF, about 0.15 V step on P1
xk2 N1 VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ balances xk1

* wire, 100 um a tap at 0.1 fF/um
cw0 P0 VSS 10f
cw1 N0 VSS 10f
cw2 P1 VSS 10f
cw3 N1 VSS 10f
cw4 P2 VSS 10f
cw5 N2 VSS 10f
cw6 P3 VSS 10f
cw7 N3 VSS 10f
cwv VCP VSS 5f
cwb VBN_R VSS 5f

.ends dp_ring
