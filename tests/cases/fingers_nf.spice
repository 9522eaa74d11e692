* a device with nf, which the merge does not read
.subckt cell VSS A B G
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.5 nf=2
.ends cell
