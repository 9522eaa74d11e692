.subckt dp_bias VDD VSS ICTL IREF PD VBN_R VBN_W VB_IN

* sleep control
XMI_p PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI_n PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* control pin
* The ring tails are switched in sleep, so VBN_R stays charged and the pin keeps sinking ICTL.
XMC_d ICTL ICTL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ pin diode, under 1.1 V at 200 uA at ss cold
XRC ICTL VBN_R VSS sky130_fd_pr__res_high_po_0p35 l=10  $ about 9 kohm, keeps the tails' kick-back off the pin

* reference pin
XMF_d IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pin diode, the array tails are 25x
* The array has no sleep pin, so its tail line is cut from the diode and clamped in sleep.
XMF_sn IREF PDB VBN_W VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ line switch
XMF_sp IREF PD VBN_W VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ line switch, passes the diode level
XMF_c VBN_W PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clamp in sleep

* input pair gate bias
* a pair device at its own current density, lifted by the tail's headroom across a resistor
XMB_n bias_p VBN_W VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ 50 uA, 2.5x the reference
XMB_pd bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB_po VB_IN bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB_r VB_IN VB_IN bias_s VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ replica pair half, 50 uA in 2.4/0.3 as 250 uA in 12/0.3
XRB bias_s VSS VSS sky130_fd_pr__res_high_po_0p35 l=7  $ about 6.5 kohm, 0.33 V of tail headroom at 50 uA
XCB VB_IN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF, holds the line against the dividers' swing

* wire estimates at 0.1 fF/um of metal
CW_r VBN_R VSS 5f
CW_w VBN_W VSS 5f
.ends dp_bias
