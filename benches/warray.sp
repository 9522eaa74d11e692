warray: the weighting array alone, fundamental phase and gain against gain code
.csparam points_per_period = 200
.include $ROOT/benches/lib/mirror.spice

* supply
VDD vdd 0 {vdd}

* bias as dp_bias sets it: VBN_W is the tails' 2/0.5 at iref, held at low vds by a cascode,
* and VB_IN a 5/0.45 diode over 0.35 V fed from dp_bias's own pfet mirror
XIREF iref_pin vdd bench_mirror_w4_l1 current={iref}
XIC iref_pin vcn xi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIM xi iref_pin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRW iref_pin vbn_w 0 sky130_fd_pr__res_high_po_0p35 l=2
IPBS vpb 0 {iref}
XPD vpb vpb vdd vdd sky130_fd_pr__pfet_01v8 w=13.33 l=0.2 ad=3.866 as=3.866 pd=27.24 ps=27.24
XPC vcn vpb vdd vdd sky130_fd_pr__pfet_01v8 w=3.33 l=0.2 ad=0.9657 as=0.9657 pd=7.24 ps=7.24
XCD vcn vcn tc 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XRC tc 0 0 sky130_fd_pr__res_high_po_0p35 l=55
XPB vb_in vpb vdd vdd sky130_fd_pr__pfet_01v8 w=66.65 l=0.2 ad=19.33 as=19.33 pd=133.9 ps=133.9
XBR vb_in vb_in tb 0 sky130_fd_pr__nfet_01v8 w=5 l=0.45 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRB tb 0 0 sky130_fd_pr__res_high_po_0p35 l=3.6
XCB vb_in 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate lines as the decoders drive them, through 1 kohm with 100 ps edges
* I: sign positive, magnitude mcode; Q: sign positive, magnitude 7
VGI0 gi0_s 0 PULSE(0 {vdd*b0} 0.2n 100p 100p 1 2)
VGI1 gi1_s 0 PULSE(0 {vdd*b1} 0.2n 100p 100p 1 2)
VGI2 gi2_s 0 PULSE(0 {vdd*b2} 0.2n 100p 100p 1 2)
VGI3 gi3_s 0 PULSE(0 {vdd*b3} 0.2n 100p 100p 1 2)
VGI8 gi8_s 0 PULSE(0 {vdd*(1-b0)} 0.2n 100p 100p 1 2)
VGI9 gi9_s 0 PULSE(0 {vdd*(1-b1)} 0.2n 100p 100p 1 2)
VGI10 gi10_s 0 PULSE(0 {vdd*(1-b2)} 0.2n 100p 100p 1 2)
VGI11 gi11_s 0 PULSE(0 {vdd*(1-b3)} 0.2n 100p 100p 1 2)
RGI0 gi0_s gi0 1k
RGI1 gi1_s gi1 1k
RGI2 gi2_s gi2 1k
RGI3 gi3_s gi3 1k
RGI4 0 gi4 1k
RGI5 0 gi5 1k
RGI6 0 gi6 1k
RGI7 0 gi7 1k
RGI8 gi8_s gi8 1k
RGI9 gi9_s gi9 1k
RGI10 gi10_s gi10 1k
RGI11 gi11_s gi11 1k
VGQ gq_on_s 0 PULSE(0 {vdd} 0.2n 100p 100p 1 2)
RGQ0 gq_on_s gq0 1k
RGQ1 gq_on_s gq1 1k
RGQ2 gq_on_s gq2 1k
RGQ3 0 gq3 1k
RGQ4 0 gq4 1k
RGQ5 0 gq5 1k
RGQ6 0 gq6 1k
RGQ7 0 gq7 1k
RGQ8 0 gq8 1k
RGQ9 0 gq9 1k
RGQ10 0 gq10 1k
RGQ11 gq_on_s gq11 1k

.include $ROOT/benches/lib/cell_sweep.spice

.end
