limiter start-up with the whole chain waking from sleep
.include $ROOT/circuits/dp_top.spice

* control current for about f_op at typical
.param ictl_run = 70u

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

* released at 20 ns
vpd pd_drive 0 pwl(0 {vdd} 19.95n {vdd} 20.05n 0)
rpd pd_drive PD 1k
rph4 PH4 VSS 1k
rph3 PH3 VSS 1k
rph2 PH2 VSS 1k
rph1 PH1 VSS 1k
rph0 PH0 VSS 1k

xdut VDD VSS ICTL IREF PD PH4 PH3 PH2 PH1 PH0 OUT RDY dp_top
rtree OUT TREE {r_tree}
ctree TREE 0 {c_tree}

.save v(xdut.CLK_INT)
.control
tran 10p 250n
let high = 0.9 * vdd
let low = 0.1 * vdd
meas tran first_high when v(xdut.CLK_INT)=$&high rise=1 td=20n
meas tran then_low when v(xdut.CLK_INT)=$&low fall=1 td=$&first_high
meas tran third_high when v(xdut.CLK_INT)=$&high rise=3 td=20n
let t_start_ns = (first_high - 20n) * 1e9
echo "t_start_ns = $&t_start_ns"
.endc
.end
