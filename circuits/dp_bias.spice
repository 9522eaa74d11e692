.subckt dp_bias VDD VSS ICTL IREF PD VBN_R VBN_W VB_IN

* sleep inverter
xpdp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives switch gates only
xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* control pin, low-voltage cascode
* VBN_R is the pin's own gate line, so it stays charged in sleep while the pin keeps sinking ICTL.
xcc ICTL VCN XC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ cascode, same density as the vcn diode at 200 uA
xcm XC ICTL VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ reference, each ring tail is 1.25x
xrr ICTL VBN_R VSS sky130_fd_pr__res_high_po_0p35 l=2 $ about 2.5 kohm, keeps the tails' kick-back off the pin

* reference pin, low-voltage cascode
* VBN_W is the pin's own gate line, so the array tails' 1 pF line is never discharged; the array sleeps through VB_IN.
xic IREF VCN XI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, same density as the vcn diode
xim XI IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference, the array tails are 25x
xrw IREF VBN_W VSS sky130_fd_pr__res_high_po_0p35 l=2 $ about 2.5 kohm, isolates the pin

* pfet mirror from iref
xnc YC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA copy of iref
xncc ZC VCN YC VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, as xic
xns VPB PDB ZC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the branch in sleep
xpd VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 w=13.33 l=0.2 ad=3.866 as=3.866 pd=27.24 ps=27.24 $ wide for low vsg at ss cold; l 0.2 because at 0.15 xpb leaks 0.4 uA in sleep at ff, 85 C
xpu VPB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the mirror off in sleep

* cascode bias, a diode plus 0.3 V
xpc VCN VPB VDD VDD sky130_fd_pr__pfet_01v8 w=3.33 l=0.2 ad=0.9657 as=0.9657 pd=7.24 ps=7.24 $ 5 uA, a quarter of xpd
xcd VCN VCN TC VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same density as the cascodes
xrc TC SC VSS sky130_fd_pr__res_high_po_0p35 l=55 $ about 60 kohm, 0.3 V at 5 uA sets the mirrors' vds
xcs SC PDB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the diode in sleep
* In sleep VCN goes to VDD, so both cascodes become switches and the pins stay plain diodes.
xcu VCN PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate lines only

* input pair gate bias
* VB_IN is parked low in sleep, so at wake it must charge the eight divider nodes, about 2 pF, to 1.15 V.
* At 20 uA that took about 100 ns, so the branch runs at 100 uA.
xpb VB_IN VPB VDD VDD sky130_fd_pr__pfet_01v8 w=66.65 l=0.2 ad=19.33 as=19.33 pd=133.9 ps=133.9 $ 100 uA, five times xpd
xbr VB_IN VB_IN TB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.45 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ array pair 12/0.45 at 250 uA, same density
xrb TB VSS VSS sky130_fd_pr__res_high_po_0p35 l=3.6 $ about 3.8 kohm, 0.35 V at 100 uA so the tails keep 0.25 V at the taps' common-mode trough
xbd VB_IN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the pair gates low, which stops the array tails
xcb VB_IN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF against the dividers' residual swing

* wire, 100 um of metal a line at 0.1 fF/um
cwr VBN_R VSS 10f
cww VBN_W VSS 10f
cwi VB_IN VSS 10f
cwc VCN VSS 5f

.ends dp_bias
