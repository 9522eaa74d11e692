* bias, ring, array and limiter with the wiring between them; dp_core adds the decoders that drive the array's gate
* lines, and the control-current search drives those lines at code 0's levels itself
.subckt dp_chain VDD VSS ICTL IREF PD EN
+ GI11 GI10 GI9 GI8 GI7 GI6 GI5 GI4 GI3 GI2 GI1 GI0 GQ11 GQ10 GQ9 GQ8 GQ7 GQ6 GQ5 GQ4 GQ3 GQ2 GQ1 GQ0
+ P0 N0 P1 N1 P2 N2 P3 N3 SUM_P SUM_N VBN_W VB_IN CLK_INT OUT

xbias VDD VSS ICTL IREF PD VBN_R VBN_W VB_IN dp_bias
xring VDD VSS VBN_R PD P0 N0 P1 N1 P2 N2 P3 N3 dp_ring
xarray VDD VSS P0 N0 P1 N1 P2 N2 P3 N3 VBN_W VB_IN
+ GI11 GI10 GI9 GI8 GI7 GI6 GI5 GI4 GI3 GI2 GI1 GI0
+ GQ11 GQ10 GQ9 GQ8 GQ7 GQ6 GQ5 GQ4 GQ3 GQ2 GQ1 GQ0 SUM_P SUM_N dp_warray
xlim VDD VSS SUM_P SUM_N VBN_W VB_IN PD EN CLK_INT OUT dp_lim

* wires between blocks, at 0.1 fF/um of metal for the lengths of a 150 um by 120 um floor plan
cw_p0 P0 VSS 6f
cw_n0 N0 VSS 6f
cw_p1 P1 VSS 6f
cw_n1 N1 VSS 6f
cw_p2 P2 VSS 6f
cw_n2 N2 VSS 6f
cw_p3 P3 VSS 6f
cw_n3 N3 VSS 6f
cw_vbn_r VBN_R VSS 10f
cw_vbn_w VBN_W VSS 15f
cw_vb_in VB_IN VSS 15f
cw_sum_p SUM_P VSS 5f
cw_sum_n SUM_N VSS 5f
cw_clk CLK_INT VSS 10f
cw_en EN VSS 8f
cw_out OUT VSS 5f

.ends

* the analog chain and its decoders; the benches that run without the logic drive EN, SI, MI, SQ and MQ
.subckt dp_core VDD VSS ICTL IREF PD EN SI MI3 MI2 MI1 MI0 SQ MQ3 MQ2 MQ1 MQ0 CLK_INT OUT
xchain VDD VSS ICTL IREF PD EN
+ GI11 GI10 GI9 GI8 GI7 GI6 GI5 GI4 GI3 GI2 GI1 GI0 GQ11 GQ10 GQ9 GQ8 GQ7 GQ6 GQ5 GQ4 GQ3 GQ2 GQ1 GQ0
+ P0 N0 P1 N1 P2 N2 P3 N3 SUM_P SUM_N VBN_W VB_IN CLK_INT OUT dp_chain
xdeci VDD VSS PD SI MI3 MI2 MI1 MI0 GI11 GI10 GI9 GI8 GI7 GI6 GI5 GI4 GI3 GI2 GI1 GI0 dp_wdec
xdecq VDD VSS PD SQ MQ3 MQ2 MQ1 MQ0 GQ11 GQ10 GQ9 GQ8 GQ7 GQ6 GQ5 GQ4 GQ3 GQ2 GQ1 GQ0 dp_wdec
.ends

.subckt dp_top VDD VSS ICTL IREF PD PH4 PH3 PH2 PH1 PH0 OUT RDY
xcore VDD VSS ICTL IREF PD EN SI MI3 MI2 MI1 MI0 SQ MQ3 MQ2 MQ1 MQ0 CLK_INT OUT dp_core
xctrl VDD VSS CLK_INT PD PH4 PH3 PH2 PH1 PH0 EN RDY SI MI3 MI2 MI1 MI0 SQ MQ3 MQ2 MQ1 MQ0 dp_ctrl
.ends
