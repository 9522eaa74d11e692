quadrature error, codes 0 and 8, bias ring array decoders and limiter without the logic
* code 0 is I alone at +15, code 8 is Q alone at +15; the decoders' inputs are driven as the logic would
.param ictl_run = 70u
.param q_only = 0

vdd VDD 0 {vdd}
vss VSS 0 0
vbench VDDB 0 {vdd}

* control and reference currents, pmos mirrors on the bench supply
ictl ictl_diode 0 dc {ictl_run}
xmictl_diode ictl_diode ictl_diode VDDB VDDB sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8
xmictl_out ICTL ictl_diode VDDB VDDB sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8
cictl_pin ICTL 0 1p
iiref iref_diode 0 dc {iref}
xmiref_diode iref_diode iref_diode VDDB VDDB sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
xmiref_out IREF iref_diode VDDB VDDB sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
ciref_pin IREF 0 1p

* released at 5 ns, enable high, weights through 1 kohm
vpd pd_drive 0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0)
rpd pd_drive PD 1k
ven en_drive 0 {vdd}
ren en_drive EN 1k
vsi si_drive 0 {q_only * vdd}
rsi si_drive SI 1k
vmi mi_drive 0 {(1 - q_only) * vdd}
rmi3 mi_drive MI3 1k
rmi2 mi_drive MI2 1k
rmi1 mi_drive MI1 1k
rmi0 mi_drive MI0 1k
rsq SQ VSS 1k
vmq mq_drive 0 {q_only * vdd}
rmq3 mq_drive MQ3 1k
rmq2 mq_drive MQ2 1k
rmq1 mq_drive MQ1 1k
rmq0 mq_drive MQ0 1k

xbias VDD VSS ICTL IREF PD VBN_R VBN_W VB_IN dp_bias
xring VDD VSS VBN_R PD P0 N0 P1 N1 P2 N2 P3 N3 dp_ring
xarray VDD VSS P0 N0 P1 N1 P2 N2 P3 N3 VBN_W VB_IN
+ GI11 GI10 GI9 GI8 GI7 GI6 GI5 GI4 GI3 GI2 GI1 GI0
+ GQ11 GQ10 GQ9 GQ8 GQ7 GQ6 GQ5 GQ4 GQ3 GQ2 GQ1 GQ0 SUM_P SUM_N dp_warray
xdeci VDD VSS PD SI MI3 MI2 MI1 MI0 GI11 GI10 GI9 GI8 GI7 GI6 GI5 GI4 GI3 GI2 GI1 GI0 dp_wdec
xdecq VDD VSS PD SQ MQ3 MQ2 MQ1 MQ0 GQ11 GQ10 GQ9 GQ8 GQ7 GQ6 GQ5 GQ4 GQ3 GQ2 GQ1 GQ0 dp_wdec
xlim VDD VSS SUM_P SUM_N PD EN CLK_INT OUT dp_lim
rtree OUT TREE {r_tree}
ctree TREE 0 {c_tree}

.save v(P0) v(N0) v(OUT)
.control
let half = vdd / 2

tran 20p 400n
meas tran reference when v(P0,N0)=0 rise=1 td=300n
meas tran next when v(P0,N0)=0 rise=5 td=300n
meas tran edge when v(OUT)=$&half rise=1 td=$&reference
let cycle = (next - reference) / 4
let phase_i = 360 * (edge - reference) / cycle

alterparam q_only = 1
reset
tran 20p 400n
meas tran reference when v(P0,N0)=0 rise=1 td=300n
meas tran next when v(P0,N0)=0 rise=5 td=300n
meas tran edge when v(OUT)=$&half rise=1 td=$&reference
let cycle = (next - reference) / 4
let phase_q = 360 * (edge - reference) / cycle

let difference = phase_q - phase_i - 90
let iq_err_deg = difference - 360 * floor((difference + 180) / 360)
echo "phase_i_deg = $&phase_i"
echo "phase_q_deg = $&phase_q"
echo "iq_err_deg = $&iq_err_deg"
.endc
.end
